`timescale 1ns/1ps

module lock_check (
  input  logic        clk,
  input  logic        rst_ni,
  input  logic        clear,
  input  logic        window_done,
  input  logic [12:0] window_count,
  input  logic        slip_s,
  input  logic        slip_clear_request,
  input  logic        slip_count_clear,
  input  logic        slip_count_en,
  input  logic        vwin_hi_s,
  input  logic        vwin_lo_s,
  output logic        slip_clr,
  output logic        slip_event,
  output logic [4:0]  slips,
  output logic        vwin_outside,
  output logic        vwin_exit,
  output logic        pair_near,
  output logic        pair_clean,
  output logic        pair_off
);

  logic       slip_prev_q, slip_clr_q, slip_clr_d;
  logic [3:0] slip_timer_q, slip_timer_d;
  logic [4:0] slips_q, slips_d;
  logic [1:0] vwin_run_q, vwin_run_d;
  logic       window_clean_q, clean_now;
  logic       near_prev_q, good_prev_q, off_prev_q;
  logic       near, good, off;

  // slips: count each rising flag in INJECT, LOCKED and MANUAL (acquisition slips by design), then
  // hold slip_clr until the flag reads low or 16 cycles pass
  assign slip_event = slip_s && !slip_prev_q;

  always_comb begin
    slips_d = slips_q;
    if (slip_count_clear)
      slips_d = '0;
    else if (slip_event && slip_count_en && slips_q != 5'd31)
      slips_d = slips_q + 5'd1;

    slip_clr_d   = slip_clr_q;
    slip_timer_d = '0;
    if (slip_event || slip_clear_request)
      slip_clr_d = 1'b1;
    else if (slip_clr_q) begin
      slip_timer_d = slip_timer_q + 4'd1;
      if (!slip_s || slip_timer_q == 4'd15)
        slip_clr_d = 1'b0;
    end
  end

  // vctrl window: an exit is four consecutive cycles outside
  assign vwin_outside = vwin_hi_s || vwin_lo_s;
  assign vwin_exit    = vwin_outside && vwin_run_q == 2'd3;
  assign vwin_run_d   = !vwin_outside ? 2'd0 : (vwin_run_q == 2'd3 ? vwin_run_q : vwin_run_q + 2'd1);

  // window pairs
  assign near      = window_count >= 13'd2047 && window_count <= 13'd2049;
  assign off       = window_count < 13'd2046 || window_count > 13'd2050;
  assign clean_now = window_clean_q && !slip_event && !vwin_outside;
  assign good      = near && clean_now;

  assign pair_near  = window_done && near && near_prev_q;
  assign pair_clean = window_done && good && good_prev_q;
  assign pair_off   = window_done && off && off_prev_q;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      slip_prev_q    <= 1'b0;
      slip_clr_q     <= 1'b0;
      slip_timer_q   <= '0;
      slips_q        <= '0;
      vwin_run_q     <= '0;
      window_clean_q <= 1'b1;
      near_prev_q    <= 1'b0;
      good_prev_q    <= 1'b0;
      off_prev_q     <= 1'b0;
    end else begin
      slip_prev_q  <= slip_s;
      slip_clr_q   <= slip_clr_d;
      slip_timer_q <= slip_timer_d;
      slips_q      <= slips_d;
      vwin_run_q   <= vwin_run_d;
      if (clear) begin
        window_clean_q <= 1'b1;
        near_prev_q    <= 1'b0;
        good_prev_q    <= 1'b0;
        off_prev_q     <= 1'b0;
      end else if (window_done) begin
        window_clean_q <= 1'b1;
        near_prev_q    <= near;
        good_prev_q    <= good;
        off_prev_q     <= off;
      end else begin
        window_clean_q <= clean_now;
      end
    end
  end

  assign slip_clr = slip_clr_q;
  assign slips    = slips_q;

endmodule
