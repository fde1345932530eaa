// rg_latch_1: differential CML D-latch without tail current source (paper Fig. 2(b)), behavioural model.
// Pins as in the cell: D DN CK CKN Q QN; the supplies VDD, VSS and the bias feed-through VB are omitted
// from the Verilog model (they carry no logic), as in rg_dff_1.v. The clock pins take the follower level (as rg_latcht_1).
// Transparent while CK > CKN (CK high, CKN low): Q follows D. Holding while CKN > CK.
// A differential input that is not complementary (D === DN, or X/Z) gives X on both outputs,
// so a wrong or half-connected rail shows up in simulation; a non-complementary clock does too.
// INIT is the power-up value; the silicon has no reset.
`timescale 1ns / 1ps
module rg_latch_1 (D, DN, CK, CKN, Q, QN);
  parameter INIT = 1'b0;
  input D, DN, CK, CKN;
  output Q, QN;
  reg state;
  initial state = INIT;
  always @(D or DN or CK or CKN) begin
    if (CK === 1'b1 && CKN === 1'b0) begin          // transparent
      if (D === 1'b1 && DN === 1'b0) state = 1'b1;
      else if (D === 1'b0 && DN === 1'b1) state = 1'b0;
      else state = 1'bx;
    end else if (!(CK === 1'b0 && CKN === 1'b1))    // clock rails not complementary
      state = 1'bx;
  end
  assign Q = state;
  assign QN = ~state;
endmodule
