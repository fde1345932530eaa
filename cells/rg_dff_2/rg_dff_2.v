// rg_dff_2: differential CML D flip-flop, fast drive (master 1.9 mA, slave 4.1 mA), behavioural model (as rg_dff_1).
// Pins as in the cell: D DN CK CKN Q QN; the supplies VDD, VSS and the tail bias VB are omitted
// from the Verilog model (they carry no logic). Rising edge of CK (CK high, CKN low) samples D.
// A differential input that is not complementary (D === DN, or X/Z) gives X on both outputs,
// so a wrong or half-connected rail shows up in simulation.
// INIT is the power-up (reset seed) value; the silicon seeding circuit is not part of this model.
`timescale 1ns / 1ps
module rg_dff_2 (D, DN, CK, CKN, Q, QN);
  parameter INIT = 1'b0;
  input D, DN, CK, CKN;
  output Q, QN;
  reg state;
  initial state = INIT;
  always @(posedge CK) begin
    if (CKN !== 1'b0) state <= 1'bx;               // clock rails not complementary
    else if (D === 1'b1 && DN === 1'b0) state <= 1'b1;
    else if (D === 1'b0 && DN === 1'b1) state <= 1'b0;
    else state <= 1'bx;
  end
  assign Q = state;
  assign QN = ~state;
endmodule
