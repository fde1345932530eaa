// rg_and2_1: differential CML 2-input AND, behavioural model.
// Pins: A AN B BN Z ZN; the supplies VDD, VSS and the tail bias VB are omitted from the Verilog
// model (they carry no logic). Inputs that are not complementary give X on both outputs.
`timescale 1ns / 1ps
module rg_and2_1 (A, AN, B, BN, Z, ZN);
  input A, AN, B, BN;
  output Z, ZN;
  wire ok = (A === ~AN) && (B === ~BN) && (A === 1'b0 || A === 1'b1) && (B === 1'b0 || B === 1'b1);
  assign Z = ok ? (A & B) : 1'bx;
  assign ZN = ok ? ~(A & B) : 1'bx;
endmodule
