// rg_sel2_1: differential CML 2:1 selector, behavioural model.
// Pins: A AN B BN S SN Z ZN; the supplies VDD, VSS and the tail bias VB are omitted from the Verilog
// model (they carry no logic). Z follows A while S is high (S high, SN low) and B while S is low.
// A select that is not complementary, or a selected input that is not complementary, gives X on both
// outputs; the input that is not selected does not matter (its pair carries no current).
`timescale 1ns / 1ps
module rg_sel2_1 (A, AN, B, BN, S, SN, Z, ZN);
  input A, AN, B, BN, S, SN;
  output Z, ZN;
  wire a_ok = (A === ~AN) && (A === 1'b0 || A === 1'b1);
  wire b_ok = (B === ~BN) && (B === 1'b0 || B === 1'b1);
  wire sa = (S === 1'b1) && (SN === 1'b0);
  wire sb = (S === 1'b0) && (SN === 1'b1);
  assign Z = (sa && a_ok) ? A : (sb && b_ok) ? B : 1'bx;
  assign ZN = (sa && a_ok) ? ~A : (sb && b_ok) ? ~B : 1'bx;
endmodule
