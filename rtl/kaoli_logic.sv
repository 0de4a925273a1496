`timescale 1ns/1ps

module kaoli_logic (
  input  logic       clk_ref,
  input  logic       rst_ni,
  input  logic       div,
  input  logic       early,
  input  logic       slip,
  input  logic       vwin_hi,
  input  logic       vwin_lo,
  input  logic       vbg_ok,
  input  logic       bus_we,
  input  logic [2:0] bus_addr,
  input  logic [7:0] bus_wdata,
  output logic [7:0] bus_rdata,
  output logic       clk_logic,
  output logic [4:0] band,
  output logic [4:0] icp,
  output logic [7:0] trim,
  output logic [1:0] preset,
  output logic       trk_en,
  output logic       inj_en,
  output logic       div_rst_n,
  output logic       slip_clr,
  output logic       lock,
  output logic       lol,
  output logic       fail
);

  logic       rst_ref_n, rst_logic_n, rst_div_n, rst_div2_n;
  logic [3:0] ref_count_q;
  logic       ref_slow, div2_q;

  // reference dividers: clk_logic = ref/4, ref_slow = ref/16 for the watchdog
  reset_sync ref_reset (.clk(clk_ref), .rst_ni(rst_ni), .rst_no(rst_ref_n));

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)
      ref_count_q <= '0;
    else
      ref_count_q <= ref_count_q + 4'd1;
  end

  assign clk_logic = ref_count_q[1];
  assign ref_slow  = ref_count_q[3];

  reset_sync logic_reset (.clk(clk_logic), .rst_ni(rst_ni), .rst_no(rst_logic_n));

  // div/2 and its domain
  reset_sync div_reset (.clk(div), .rst_ni(rst_ni), .rst_no(rst_div_n));

  always_ff @(posedge div or negedge rst_div_n) begin
    if (!rst_div_n)
      div2_q <= 1'b0;
    else
      div2_q <= ~div2_q;
  end

  reset_sync div2_reset (.clk(div2_q), .rst_ni(rst_ni), .rst_no(rst_div2_n));

  logic        count_en, count_active, ref_lost;
  logic [12:0] div2_count;

  band_counter counter (
    .clk_div2(div2_q), .rst_ni(rst_div2_n), .count_en(count_en),
    .count_active(count_active), .count(div2_count)
  );

  watchdog reference_watchdog (
    .clk_div2(div2_q), .rst_ni(rst_div2_n), .ref_slow(ref_slow), .ref_lost(ref_lost)
  );

  // inputs into clk_logic
  logic early_s, slip_s, vwin_hi_s, vwin_lo_s, vbg_ok_s, ref_lost_s, count_busy;

  sync #(.WIDTH(7)) input_sync (
    .clk(clk_logic), .rst_ni(rst_logic_n),
    .d({early, slip, vwin_hi, vwin_lo, vbg_ok, ref_lost, count_active}),
    .q({early_s, slip_s, vwin_hi_s, vwin_lo_s, vbg_ok_s, ref_lost_s, count_busy})
  );

  // registers
  logic       enable, manual, manual_inj_en, manual_trk_en, centring_hold;
  logic       control_write, restart, lol_clear, trim_load;
  logic [1:0] manual_preset;
  logic [7:0] f_ref;
  logic [4:0] band_override, icp_override;
  logic [7:0] trim_load_code;
  logic [3:0] state;
  logic [2:0] cause;
  logic [4:0] slips;
  logic       lock_q, inj_en_q;

  logic [12:0] window_count;
  logic        window_start, window_settle, window_done, window_timeout;

  registers bus_registers (
    .clk(clk_logic), .rst_ni(rst_logic_n),
    .bus_we(bus_we), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
    .state(state), .lock(lock_q), .lol(lol), .ref_lost(ref_lost_s), .fail(fail),
    .cause(cause), .slips(slips), .last_count(window_count),
    .band(band), .icp(icp), .trim(trim),
    .enable(enable), .manual(manual), .manual_inj_en(manual_inj_en),
    .manual_trk_en(manual_trk_en), .manual_preset(manual_preset), .centring_hold(centring_hold),
    .control_write(control_write), .restart(restart), .lol_clear(lol_clear),
    .f_ref(f_ref), .band_override(band_override), .icp_override(icp_override),
    .trim_load(trim_load), .trim_load_code(trim_load_code)
  );

  // count windows and lock checks
  count_window window (
    .clk(clk_logic), .rst_ni(rst_logic_n), .start(window_start), .settle(window_settle),
    .count_busy(count_busy), .count(div2_count), .count_en(count_en),
    .done(window_done), .timeout(window_timeout), .result(window_count)
  );

  logic       trim_search;
  logic [7:0] trim_search_code;

  logic check_clear, slip_clear_request, slip_event, slip_count_en, vwin_outside, vwin_exit;
  logic pair_near, pair_clean, pair_off;

  lock_check checks (
    .clk(clk_logic), .rst_ni(rst_logic_n), .clear(check_clear),
    .window_done(window_done), .window_count(window_count),
    .slip_s(slip_s), .slip_clear_request(slip_clear_request), .slip_count_clear(lol_clear),
    .slip_count_en(slip_count_en),
    .vwin_hi_s(vwin_hi_s), .vwin_lo_s(vwin_lo_s),
    .slip_clr(slip_clr), .slip_event(slip_event), .slips(slips),
    .vwin_outside(vwin_outside), .vwin_exit(vwin_exit),
    .pair_near(pair_near), .pair_clean(pair_clean), .pair_off(pair_off)
  );

  sequencer control (
    .clk(clk_logic), .rst_ni(rst_logic_n),
    .enable(enable), .manual(manual), .manual_inj_en(manual_inj_en),
    .manual_trk_en(manual_trk_en), .manual_preset(manual_preset),
    .control_write(control_write), .restart(restart), .lol_clear(lol_clear),
    .f_ref(f_ref), .band_override(band_override), .icp_override(icp_override),
    .vbg_ok_s(vbg_ok_s), .ref_lost_s(ref_lost_s), .early_s(early_s),
    .window_done(window_done), .window_timeout(window_timeout), .window_count(window_count),
    .window_start(window_start), .window_settle(window_settle),
    .slip_event(slip_event), .slip_clr(slip_clr), .vwin_outside(vwin_outside),
    .vwin_exit(vwin_exit), .pair_near(pair_near), .pair_clean(pair_clean), .pair_off(pair_off),
    .check_clear(check_clear), .slip_clear_request(slip_clear_request), .slip_count_en(slip_count_en),
    .trim_search(trim_search), .trim_search_code(trim_search_code),
    .state(state), .band(band), .icp(icp), .preset(preset), .trk_en(trk_en),
    .inj_en(inj_en_q), .div_rst_n(div_rst_n), .lock(lock_q), .lol(lol), .fail(fail),
    .cause(cause)
  );

  centring centring_loop (
    .clk(clk_logic), .rst_ni(rst_logic_n), .run(inj_en_q && !centring_hold),
    .early_s(early_s), .load(trim_load), .load_code(trim_load_code),
    .search(trim_search), .search_code(trim_search_code), .trim(trim)
  );

  // a stopped reference freezes clk_logic, so the watchdog gates these directly
  assign inj_en = inj_en_q & ~ref_lost;
  assign lock   = lock_q & ~ref_lost;

endmodule
