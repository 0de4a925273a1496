`timescale 1ns/1ps

module band_counter (
  input  logic        clk_div2,
  input  logic        rst_ni,
  input  logic        count_en,
  output logic        count_active,
  output logic [12:0] count
);

  logic        enable_s, enable_prev_q;
  logic [12:0] count_q, count_d;

  sync #(.WIDTH(1)) enable_sync (
    .clk(clk_div2), .rst_ni(rst_ni), .d(count_en), .q(enable_s)
  );

  // the first enabled edge counts as one, so f_out = 16 f_ref reads 2048
  always_comb begin
    count_d = count_q;
    if (enable_s && !enable_prev_q)
      count_d = 13'd1;
    else if (enable_s && count_q != 13'd8191)
      count_d = count_q + 13'd1;
  end

  always_ff @(posedge clk_div2 or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_prev_q <= 1'b0;
      count_q       <= '0;
    end else begin
      enable_prev_q <= enable_s;
      count_q       <= count_d;
    end
  end

  assign count_active = enable_s;
  assign count = count_q;

endmodule
