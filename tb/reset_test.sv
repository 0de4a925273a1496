`timescale 1ns/1ps

module reset_test;

  localparam int          REF_CYCLES = 200000;
  localparam real         REF_HALF   = 2.5;
  localparam real         DIV_PHASE  = 1.3;

  logic       clk_ref = 1'b0, rst_ni = 1'b1, div = 1'b0;
  logic       early = 1'b0, slip = 1'b0, vwin_hi = 1'b0, vwin_lo = 1'b0, vbg_ok;
  logic       bus_we = 1'b0;
  logic [2:0] bus_addr = '0;
  logic [7:0] bus_wdata = '0;
  logic [7:0] bus_rdata;
  logic       clk_logic, trk_en, inj_en, div_rst_n, slip_clr, lock, lol, fail;
  logic [4:0] band, icp;
  logic [7:0] trim;
  logic [1:0] preset;

  kaoli_logic dut (
    .clk_ref(clk_ref), .rst_ni(rst_ni), .div(div), .early(early), .slip(slip),
    .vwin_hi(vwin_hi), .vwin_lo(vwin_lo), .vbg_ok(vbg_ok),
    .bus_we(bus_we), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
    .clk_logic(clk_logic), .band(band), .icp(icp), .trim(trim), .preset(preset),
    .trk_en(trk_en), .inj_en(inj_en), .div_rst_n(div_rst_n), .slip_clr(slip_clr),
    .lock(lock), .lol(lol), .fail(fail)
  );

  // reference, stoppable with clk_ref low
  int ref_count = 0;
  bit ref_stopped = 1'b0;

  always #(REF_HALF) if (!ref_stopped) clk_ref = ~clk_ref;
  always @(posedge clk_ref) ref_count++;

  // ring: div = f_out/16 from band and preset, held at 16 f_ref while the pump tracks
  real f_out_ghz;

  always begin
    if (div_rst_n !== 1'b1) begin
      div = 1'b0;
      wait (div_rst_n === 1'b1);
      #(DIV_PHASE);
    end else begin
      f_out_ghz = 2.01 + 0.05 * band + (preset == 2'd1 ? -0.078 : preset == 2'd3 ? 0.078 : 0.0);
      #(trk_en ? REF_HALF : 8.0 / f_out_ghz) div = ~div;
    end
  end

  // analog flags from a fixed-seed sequence, on a step unrelated to either clock; vbg_ok drops
  // only with the supply, and its random glitches are shorter than its filter
  int unsigned seed = 32'h6b616f6c;
  bit          vbg_supply = 1'b0;
  logic        vbg_glitch = 1'b0;
  logic [31:0] draw_a, draw_b;

  always #3.1 begin
    draw_a = $urandom;
    draw_b = $urandom;
    early <= draw_a[0];
    if (slip_clr)
      slip <= 1'b0;
    else if (draw_a[18:1] == '0)
      slip <= 1'b1;
    vwin_hi <= vwin_hi ? draw_a[20:18] != '0 : draw_b[17:0] == '0;
    vwin_lo <= vwin_lo ? draw_a[23:21] != '0 : draw_b[31:14] == '0;
    vbg_glitch <= vbg_glitch ? draw_a[24:22] == '0 : draw_a[31:16] == '0;
  end

  assign vbg_ok = vbg_supply && !vbg_glitch;

  // bus: writes on request, otherwise a read of every address in turn
  bit bus_busy = 1'b0;

  task automatic write(input logic [2:0] address, input logic [7:0] data);
    bus_busy = 1'b1;
    @(negedge clk_logic);
    bus_we    = 1'b1;
    bus_addr  = address;
    bus_wdata = data;
    @(negedge clk_logic);
    bus_we   = 1'b0;
    bus_busy = 1'b0;
  endtask

  always @(posedge clk_logic) if (!bus_busy) bus_addr <= #1 bus_addr + 3'd1;

  task automatic wait_ref(input int cycles);
    repeat (cycles) @(posedge clk_ref);
  endtask

  // unknown output bits just after every reference edge
  logic [35:0] outputs;
  bit          checking = 1'b0;
  int          unknowns = 0, edges = 0, case_unknowns = 0, case_edges = 0, failed_cases = 0;
  logic [15:0] states_seen = '0;
  string       case_name;

  assign outputs = {bus_rdata, clk_logic, band, icp, trim, preset, trk_en, inj_en, div_rst_n,
                    slip_clr, lock, lol, fail};

  always @(posedge clk_ref or negedge clk_ref) begin
    #0.1;
    if (checking) begin
      edges++;
      case_edges++;
      if ($isunknown(outputs))
        for (int i = 0; i < $bits(outputs); i++)
          if ($isunknown(outputs[i])) begin
            unknowns++;
            case_unknowns++;
          end
      if (!$isunknown(dut.state))
        states_seen[dut.state] = 1'b1;
    end
  end

  task automatic open_case(input string name);
    case_name     = name;
    case_unknowns = 0;
    case_edges    = 0;
  endtask

  task automatic close_case;
    if (case_unknowns != 0 || case_edges == 0)
      failed_cases++;
    $display("case %s: %0d edges, %0d unknown bits: %s", case_name, case_edges, case_unknowns,
             (case_unknowns == 0 && case_edges != 0) ? "pass" : "FAIL");
  endtask

  // a hung bus or stopped clk_logic must not end the run silently
  always @(posedge clk_ref) if (ref_count > REF_CYCLES + 20000) begin
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_test: FAIL (stalled at %s)", case_name);
    $finish;
  end

  initial begin
    draw_a = $urandom(seed);

    open_case("power_on_reset");
    #1.2 rst_ni = 1'b0;
    fork
      #(4 * REF_HALF) checking = 1'b1;
    join_none
    wait_ref(6);
    #1.7 rst_ni = 1'b1;
    wait_ref(2000);
    close_case();

    open_case("sequencer_run");
    write(3'd1, 8'd200);
    write(3'd0, 8'h01);
    wait_ref(300);
    vbg_supply = 1'b1;
    wait_ref(70000);
    close_case();

    open_case("reference_stop");
    @(negedge clk_ref);
    ref_stopped = 1'b1;
    #(400 * 2 * REF_HALF);
    ref_stopped = 1'b0;
    wait_ref(6000);
    close_case();

    open_case("restart_and_lol_clear");
    write(3'd0, 8'h81);
    wait_ref(6000);
    vbg_supply = 1'b0;
    wait_ref(400);
    vbg_supply = 1'b1;
    write(3'd5, 8'h20);
    write(3'd0, 8'h41);
    write(3'd4, 8'd70);
    wait_ref(6000);
    write(3'd0, 8'h00);
    wait_ref(200);
    write(3'd0, 8'h01);
    wait_ref(8000);
    close_case();

    open_case("manual");
    write(3'd2, 8'd20);
    write(3'd3, 8'd9);
    write(3'd4, 8'd60);
    write(3'd0, 8'h3f);
    wait_ref(10000);
    write(3'd0, 8'h0f);
    wait_ref(10000);
    write(3'd5, 8'h20);
    write(3'd0, 8'h01);
    wait_ref(4000);
    close_case();

    // f_ref of 20 MHz puts dN f_ref below the trim table, so this run ends in FAIL
    open_case("mid_run_reset");
    @(posedge clk_ref);
    #0.9 rst_ni = 1'b0;
    wait_ref(7);
    #1.6 rst_ni = 1'b1;
    wait_ref(24);
    write(3'd1, 8'd20);
    write(3'd0, 8'h01);
    wait_ref(50000);
    close_case();

    open_case("fail_retry");
    write(3'd1, 8'd175);
    write(3'd0, 8'h01);
    while (ref_count < REF_CYCLES)
      @(posedge clk_ref);
    close_case();

    $display("states_seen = 0x%04h", states_seen);
    $display("reset_unknowns = %0d", unknowns);
    if (failed_cases == 0 && unknowns == 0 && edges >= 2 * (REF_CYCLES - 500))
      $display("reset_test: PASS (%0d edges, %0d reference cycles)", edges, ref_count);
    else
      $display("reset_test: FAIL (%0d failed cases, %0d edges)", failed_cases, edges);
    $finish;
  end

endmodule
