`timescale 1ns/1ps

module registers (
  input  logic        clk,
  input  logic        rst_ni,
  input  logic        bus_we,
  input  logic [2:0]  bus_addr,
  input  logic [7:0]  bus_wdata,
  output logic [7:0]  bus_rdata,

  input  logic [3:0]  state,
  input  logic        lock,
  input  logic        lol,
  input  logic        ref_lost,
  input  logic        fail,
  input  logic [2:0]  cause,
  input  logic [4:0]  slips,
  input  logic [12:0] last_count,
  input  logic [4:0]  band,
  input  logic [4:0]  icp,
  input  logic [7:0]  trim,

  output logic        enable,
  output logic        manual,
  output logic        manual_inj_en,
  output logic        manual_trk_en,
  output logic [1:0]  manual_preset,
  output logic        centring_hold,
  output logic        control_write,
  output logic        restart,
  output logic        lol_clear,
  output logic [7:0]  f_ref,
  output logic [4:0]  band_override,
  output logic [4:0]  icp_override,
  output logic        trim_load,
  output logic [7:0]  trim_load_code
);

  localparam logic [2:0] CONTROL = 3'd0, F_REF = 3'd1, BAND = 3'd2, ICP = 3'd3, TRIM = 3'd4,
                         STATUS = 3'd5, CAUSE = 3'd6, COUNT = 3'd7;

  logic [6:0] control_q;
  logic [7:0] f_ref_q;
  logic [4:0] band_q, icp_q;
  logic [7:0] trim_code_q;
  logic       control_write_q, restart_q, lol_clear_q, trim_load_q;
  logic [7:0] count_offset;

  // bus writes, with one-cycle request pulses
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      control_q       <= '0;
      f_ref_q         <= 8'd200;
      band_q          <= 5'd16;
      icp_q           <= 5'd16;
      trim_code_q     <= 8'd128;
      control_write_q <= 1'b0;
      restart_q       <= 1'b0;
      lol_clear_q     <= 1'b0;
      trim_load_q     <= 1'b0;
    end else begin
      control_write_q <= bus_we && bus_addr == CONTROL;
      restart_q       <= bus_we && bus_addr == CONTROL && bus_wdata[7];
      lol_clear_q     <= bus_we && bus_addr == STATUS && bus_wdata[5];
      trim_load_q     <= bus_we && bus_addr == TRIM;
      if (bus_we) begin
        case (bus_addr)
          CONTROL: control_q   <= bus_wdata[6:0];
          F_REF:   f_ref_q     <= bus_wdata;
          BAND:    band_q      <= bus_wdata[4:0];
          ICP:     icp_q       <= bus_wdata[4:0];
          TRIM:    trim_code_q <= bus_wdata;
          default: ;
        endcase
      end
    end
  end

  // last count less 1920, saturated to a byte
  always_comb begin
    if (last_count < 13'd1920)
      count_offset = 8'd0;
    else if (last_count > 13'd2175)
      count_offset = 8'd255;
    else
      count_offset = 8'(last_count - 13'd1920);
  end

  always_comb begin
    case (bus_addr)
      CONTROL: bus_rdata = {1'b0, control_q};
      F_REF:   bus_rdata = f_ref_q;
      BAND:    bus_rdata = {3'b0, band};
      ICP:     bus_rdata = {3'b0, icp};
      TRIM:    bus_rdata = trim;
      STATUS:  bus_rdata = {fail, ref_lost, lol, lock, state};
      CAUSE:   bus_rdata = {slips, cause};
      COUNT:   bus_rdata = count_offset;
      default: bus_rdata = '0;
    endcase
  end

  assign enable         = control_q[0];
  assign manual         = control_q[1];
  assign manual_inj_en  = control_q[2];
  assign manual_trk_en  = control_q[3];
  assign manual_preset  = control_q[5:4];
  assign centring_hold  = control_q[6];
  assign control_write  = control_write_q;
  assign restart        = restart_q;
  assign lol_clear      = lol_clear_q;
  assign f_ref          = f_ref_q;
  assign band_override  = band_q;
  assign icp_override   = icp_q;
  assign trim_load      = trim_load_q;
  assign trim_load_code = trim_code_q;

endmodule
