// rg_bufdat_1: differential CML data buffer with output emitter followers; Z/ZN at the follower level. Behavioural model.
// Pins as in the cell: A AN Z ZN; the supplies VDD, VSS and the tail bias VB are omitted from the Verilog
// model (they carry no logic). Non-inverting: Z = A, ZN = ~A.
// A differential input that is not complementary (A === AN, or X/Z) gives X on both outputs,
// so a wrong or half-connected rail shows up in simulation.
`timescale 1ns / 1ps
module rg_bufdat_1 (A, AN, Z, ZN);
  input A, AN;
  output Z, ZN;
  wire ok = (A === 1'b1 && AN === 1'b0) || (A === 1'b0 && AN === 1'b1);
  assign Z = ok ? A : 1'bx;
  assign ZN = ok ? ~A : 1'bx;
endmodule
