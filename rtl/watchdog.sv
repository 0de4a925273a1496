`timescale 1ns/1ps

module watchdog (
  input  logic clk_div2,
  input  logic rst_ni,
  input  logic ref_slow,
  output logic ref_lost
);

  logic       slow_s, slow_prev_q, lost_q, lost_d;
  logic [4:0] quiet_q, quiet_d;

  sync #(.WIDTH(1)) slow_sync (
    .clk(clk_div2), .rst_ni(rst_ni), .d(ref_slow), .q(slow_s)
  );

  always_comb begin
    if (slow_s != slow_prev_q)
      quiet_d = '0;
    else if (quiet_q != 5'd16)
      quiet_d = quiet_q + 5'd1;
    else
      quiet_d = quiet_q;
    lost_d = (quiet_d == 5'd16);
  end

  always_ff @(posedge clk_div2 or negedge rst_ni) begin
    if (!rst_ni) begin
      slow_prev_q <= 1'b0;
      quiet_q     <= '0;
      lost_q      <= 1'b0;
    end else begin
      slow_prev_q <= slow_s;
      quiet_q     <= quiet_d;
      lost_q      <= lost_d;
    end
  end

  assign ref_lost = lost_q;

endmodule
