// rg_dff_1: differential CML D flip-flop (master-slave pair of rg_latcht_1), behavioural model.
// Pins as in the cell: D DN CK CKN Q QN; the supplies VDD, VSS and the tail bias VB are omitted
// from the Verilog model (they carry no logic). Rising edge of the differential clock (CK, CKN: (0,1) -> (1,0)) samples D.
// A differential input that is not complementary (D === DN, or X/Z) gives X on both outputs,
// so a wrong or half-connected rail shows up in simulation.
// INIT is the power-up (reset seed) value; the silicon seeding circuit is not part of this model.
`timescale 1ns / 1ps
module rg_dff_1 (D, DN, CK, CKN, Q, QN);
  parameter INIT = 1'b0;
  input D, DN, CK, CKN;
  output Q, QN;
  reg state;
  initial state = INIT;
  // The clock is differential: the flip-flop samples when (CK, CKN) goes from (0, 1) to (1, 0). Anything else
  // the rails pass through in between (both equal, X or Z: a differential pair's rails change as two events in
  // zero-delay simulation, and a chain of buffer models passes that on) is a transition, not an edge; a clock
  // whose rails are never complementary never clocks (the state stays at INIT or X, so it shows).
  // ck_was_low starts unknown (X): the first (1, 0) seen after power-up is taken as an edge only if no (1, 0)
  // came before it, i.e. a clock that starts low clocks on its first rise.
  reg ck_was_low;
  initial ck_was_low = 1'bx;
  always @(CK or CKN) begin
    if (CK === 1'b0 && CKN === 1'b1) ck_was_low = 1'b1;
    else if (CK === 1'b1 && CKN === 1'b0) begin
      if (ck_was_low !== 1'b0) begin
        if (D === 1'b1 && DN === 1'b0) state <= 1'b1;
        else if (D === 1'b0 && DN === 1'b1) state <= 1'b0;
        else state <= 1'bx;
      end
      ck_was_low = 1'b0;
    end
  end
  assign Q = state;
  assign QN = ~state;
endmodule
