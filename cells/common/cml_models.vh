// Shared behavioural bodies of the CML cells' Verilog models (included by cells/<cell>/<cell>.v; the consumers
// pass -I cells/common). Each cell's own .v keeps its module, its pins and its output assignments; the logic that
// several cells share lives here once.
//   rg_cml_buf    differential buffer: Z = A while (A, AN) is complementary, X otherwise
//   rg_cml_latch  differential D-latch: transparent while CK > CKN (CK high, CKN low), holding while CKN > CK;
//                 a non-complementary data input (D === DN, or X/Z) gives X, and so does a non-complementary clock
//                 (a wrong or half-connected rail shows up in simulation). INIT is the power-up value.
`ifndef RG_CML_MODELS_VH
`define RG_CML_MODELS_VH
`timescale 1ns / 1ps
module rg_cml_buf (A, AN, Z);
  input A, AN;
  output Z;
  wire ok = (A === 1'b1 && AN === 1'b0) || (A === 1'b0 && AN === 1'b1);
  assign Z = ok ? A : 1'bx;
endmodule

module rg_cml_latch (D, DN, CK, CKN, Q);
  parameter INIT = 1'b0;
  input D, DN, CK, CKN;
  output Q;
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
endmodule
`endif
