`timescale 1ns/1ps

module reset_sync (
  input  logic clk,
  input  logic rst_ni,
  output logic rst_no
);

  logic meta_q, sync_q;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      meta_q <= 1'b0;
      sync_q <= 1'b0;
    end else begin
      meta_q <= 1'b1;
      sync_q <= meta_q;
    end
  end

  assign rst_no = sync_q;

endmodule
