`timescale 1ns/1ps

module icp_trim (
  input  logic signed [12:0] dn,
  input  logic        [7:0]  f_ref,
  output logic        [4:0]  code,
  output logic               out_of_range
);

  // P = dN f_ref (MHz) against the geometric midpoints of the pump's nominal currents; the code
  // counts thresholds above P, so their order in the vector does not matter
  localparam logic [31*20-1:0] THRESHOLDS = {
    20'd38434, 20'd35952, 20'd33771, 20'd31840, 20'd30117, 20'd28572, 20'd27177, 20'd25913,
    20'd24458, 20'd22879, 20'd21491, 20'd20262, 20'd19166, 20'd18182, 20'd17295, 20'd16628,
    20'd15826, 20'd14804, 20'd13906, 20'd13111, 20'd12402, 20'd11765, 20'd11191, 20'd10614,
    20'd9965,  20'd9321,  20'd8756,  20'd8255,  20'd7809,  20'd7408,  20'd7046
  };

  logic [19:0] product;

  assign product = {8'd0, dn[11:0]} * {12'd0, f_ref};

  always_comb begin
    code = '0;
    for (int i = 0; i < 31; i++)
      if (product < THRESHOLDS[20*i +: 20])
        code = code + 5'd1;
  end

  assign out_of_range = dn <= 13'sd0 || product > 20'd49728 || product < 20'd5501;

endmodule
