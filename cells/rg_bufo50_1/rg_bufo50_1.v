// rg_bufo50_1: differential CML 50-ohm output buffer; Z/ZN into an external 50 ohm load to VDD. Behavioural model.
// Pins as in the cell: A AN Z ZN; the supplies VDD, VSS and the tail bias VB are omitted from the Verilog
// model (they carry no logic). Non-inverting: Z = A, ZN = ~A.
// A differential input that is not complementary (A === AN, or X/Z) gives X on both outputs,
// so a wrong or half-connected rail shows up in simulation (rg_cml_buf in cells/common/cml_models.vh).
`include "cml_models.vh"
`timescale 1ns / 1ps
module rg_bufo50_1 (A, AN, Z, ZN);
  input A, AN;
  output Z, ZN;
  wire z;
  rg_cml_buf core (.A(A), .AN(AN), .Z(z));
  assign Z = z;
  assign ZN = ~z;
endmodule
