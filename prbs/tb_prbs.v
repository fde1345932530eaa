// Icarus proof for a generated parallel PRBS netlist (rulegrid prbs --q N).
// Compile with -I <dir holding tb_params.vh> (defines PRBS_TOP, PRBS_Q, PRBS_NDFF).
// The q outputs are interleaved as direct multiplexing would (serial bit q*k+i = Y[i] of clock k)
// and compared bit for bit with the independent serial reference (prbs/ref_lfsr.v) from its reset
// seed, over 2*127+1 parallel clocks (at least two full periods of serial bits for every q).
// Checks, each printed as "FAIL <check>" when it fails:
//   mismatch   an interleaved bit differs from the reference
//   rails      an output is X/Z or its two rails are not complementary
//   zero-state the generator's DFF state (dut.s) is all zero at some clock
//   period     the serial stream's smallest period, or the state's, is not 127
//   reference  the reference itself is not a period-127 sequence that avoids the zero state
// The last line is "PRBS-SIM PASS ..." only when every check passed.
`timescale 1ns / 1ps
`include "tb_params.vh"
module tb_prbs;
  localparam Q = `PRBS_Q;
  localparam N = `PRBS_NDFF;
  localparam PERIOD = 127;
  localparam CLOCKS = 2 * PERIOD + 1;
  localparam BITS = CLOCKS * Q;

  reg ck = 1'b0;
  wire ckn = ~ck;
  wire [Q-1:0] y, yn;
  `PRBS_TOP dut (.CK(ck), .CKN(ckn), .Y(y), .YN(yn));

`include "tb_common.vh"
  integer e_rails, e_zero;

  task show_mismatch(input integer n);
    $display("  bit %0d (clock %0d, Y[%0d]): got %b, reference %b", n, n / Q, n % Q, got[n], refbits[n]);
  endtask

  initial begin
    e_mismatch = 0; e_rails = 0; e_zero = 0; e_period = 0; e_ref = 0; shown = 0;
    ref_run;
    // Generated netlist: sample every output at each parallel clock, starting from the seed.
    #1;
    for (k = 0; k < CLOCKS; k = k + 1) begin
      for (i = 0; i < Q; i = i + 1) begin
        got[k * Q + i] = y[i];
        if (!((y[i] === 1'b0 && yn[i] === 1'b1) || (y[i] === 1'b1 && yn[i] === 1'b0))) e_rails = e_rails + 1;
      end
      states[k] = dut.s;
      if (dut.s === {N{1'b0}}) e_zero = e_zero + 1;
      #5 ck = 1'b1; #5 ck = 1'b0;
    end
    compare_bits;
    period_check;
    ref_check;

    if (e_mismatch) $display("FAIL mismatch: %0d of %0d bits differ from the reference", e_mismatch, BITS);
    if (e_rails) $display("FAIL rails: %0d output samples are X/Z or not complementary", e_rails);
    if (e_zero) $display("FAIL zero-state: the DFF state is all zero at %0d clocks", e_zero);
    if (e_period) $display("FAIL period: stream period %0s, state period %0d (want %0d)", smallest == PERIOD ? "127" : smallest == 1 ? "1" : "not 127", state_period, PERIOD);
    if (e_ref) $display("FAIL reference: the reference LFSR is not a period-%0d nonzero sequence", PERIOD);
    if (e_mismatch + e_rails + e_zero + e_period + e_ref == 0)
      $display("PRBS-SIM PASS q=%0d dffs=%0d: %0d bits (%0d clocks) equal the reference; period %0d; zero state never entered",
               Q, N, BITS, CLOCKS, smallest);
    $finish;
  end
endmodule
