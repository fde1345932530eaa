// Reference serial PRBS7 generator, written independently of rulegrid: the Fibonacci LFSR for
// x^7 + x^6 + 1 (stages r[1]..r[7], r[1] newest, feedback r[6] ^ r[7], output r[7]).
// Synchronous reset loads the seed 7'b1111111. One bit per rising clock edge.
`timescale 1ns / 1ps
module ref_lfsr (clk, rst, out, state);
  input clk, rst;
  output out;
  output [7:1] state;
  reg [7:1] r;
  always @(posedge clk)
    if (rst) r <= 7'b1111111;
    else r <= {r[6:1], r[6] ^ r[7]};
  assign out = r[7];
  assign state = r;
endmodule
