// rg_latch_1: differential CML D-latch without tail current source (paper Fig. 2(b)), behavioural model.
// Pins as in the cell: D DN CK CKN Q QN; the supplies VDD, VSS and the bias feed-through VB are omitted
// from the Verilog model (they carry no logic), as in rg_dff_1.v. The clock pins take the follower level (as rg_latcht_1).
// Transparent while CK > CKN (CK high, CKN low): Q follows D. Holding while CKN > CK.
// A differential input that is not complementary (D === DN, or X/Z) gives X on both outputs,
// so a wrong or half-connected rail shows up in simulation; a non-complementary clock does too
// (rg_cml_latch in cells/common/cml_models.vh).
// INIT is the power-up value; the silicon has no reset.
`include "cml_models.vh"
`timescale 1ns / 1ps
module rg_latch_1 (D, DN, CK, CKN, Q, QN);
  parameter INIT = 1'b0;
  input D, DN, CK, CKN;
  output Q, QN;
  wire q;
  rg_cml_latch #(.INIT(INIT)) core (.D(D), .DN(DN), .CK(CK), .CKN(CKN), .Q(q));
  assign Q = q;
  assign QN = ~q;
endmodule
