`timescale 1ns/1ps

module centring (
  input  logic       clk,
  input  logic       rst_ni,
  input  logic       run,
  input  logic       early_s,
  input  logic       load,
  input  logic [7:0] load_code,
  input  logic       search,
  input  logic [7:0] search_code,
  output logic [7:0] trim
);

  logic        [7:0]  trim_q, trim_d;
  logic signed [11:0] sum_q, sum_d, sum_next;
  logic        [9:0]  period_q, period_d;

  assign sum_next = early_s ? sum_q + 12'sd1 : sum_q - 12'sd1;

  // a register write wins over the alignment search, which wins over the integrator
  always_comb begin
    trim_d   = trim_q;
    sum_d    = '0;
    period_d = '0;
    if (load) begin
      trim_d = load_code;
    end else if (search) begin
      trim_d = search_code;
    end else if (run) begin
      period_d = period_q + 10'd1;
      sum_d    = sum_next;
      if (period_q == 10'd1023) begin
        sum_d = '0;
        if (sum_next > 12'sd0 && trim_q != 8'd255)
          trim_d = trim_q + 8'd1;
        else if (sum_next < 12'sd0 && trim_q != 8'd0)
          trim_d = trim_q - 8'd1;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      trim_q   <= 8'd128;
      sum_q    <= '0;
      period_q <= '0;
    end else begin
      trim_q   <= trim_d;
      sum_q    <= sum_d;
      period_q <= period_d;
    end
  end

  assign trim = trim_q;

endmodule
