// rg_mux2_1: differential CML half-rate 2:1 multiplexer (one latch + one selector), behavioural model.
// Pins as in the cell: A AN B BN CK CKN Z ZN; the supplies VDD, VSS and the tail bias VB are omitted
// from the Verilog model (they carry no logic), as in rg_dff_1.v.
// The latch on A is transparent while CK is low (CKN high) and holds while CK is high.
// Z = the latched A while CK is high, Z = B while CK is low.
// A differential input that is not complementary (X/Z or A === AN) gives X where it is used;
// a non-complementary clock gives X on the outputs but leaves the latch holding (in zero-delay simulation the
// rails of a differential clock change as two events: the latch must not lose its value in between).
// INIT is the power-up value of the latch; the silicon has no reset.
`timescale 1ns / 1ps
module rg_mux2_1 (A, AN, B, BN, CK, CKN, Z, ZN);
  parameter INIT = 1'b0;
  input A, AN, B, BN, CK, CKN;
  output Z, ZN;
  reg la;
  initial la = INIT;
  wire ck_hi = (CK === 1'b1 && CKN === 1'b0);
  wire ck_lo = (CK === 1'b0 && CKN === 1'b1);
  always @(A or AN or CK or CKN) begin
    if (ck_lo) begin                                 // latch transparent
      if (A === 1'b1 && AN === 1'b0) la = 1'b1;
      else if (A === 1'b0 && AN === 1'b1) la = 1'b0;
      else la = 1'bx;
    end                                              // otherwise (CK high, or the clock rails between
  end                                                // two states) the latch holds
  wire b = (B === 1'b1 && BN === 1'b0) ? 1'b1 : (B === 1'b0 && BN === 1'b1) ? 1'b0 : 1'bx;
  wire z = ck_hi ? la : ck_lo ? b : 1'bx;
  assign Z = z;
  assign ZN = ~z;
endmodule
