// Icarus proof for a generated PRBS macro (rulegrid prbs --macro --q N), from the cells' Verilog models.
// Compile with -I <dir holding tb_macro_params.vh> (PRBS_TOP, PRBS_Q, PRBS_L, PRBS_NDFF, PRBS_NSTATE, PRBS_SET_STATE).
// The clock drives the macro's CK/CKN port (through its rg_bufclk_1 tree). Each lane output (rg_bufo50_1) is
// sampled in both halves of every clock: lane j carries s[q(k-1)+j+L] while CK is high and s[qk+j] while CK is
// low, so interleaving the L lanes per half period gives the serial sequence, compared bit for bit with the
// independent serial reference (prbs/ref_lfsr.v) from its seed, over 2*127+1 clocks (the seed run: DFFs at INIT).
// Then the start-up: the macro is started from EVERY power-up state of its DFFs (core and start-up flag,
// 2^PRBS_NSTATE states, the all-zero one among them) and must be in the seed run's 127-state cycle within LOCK
// clocks with the start-up quiet (flag and its input 0): from there on the lanes are the seed run's. (When the seed
// run already failed, the start-up sweep is skipped: the verdict is FAIL either way.)
// Checks, each printed as "FAIL <check>":
//   mismatch   a serial bit of the seed run differs from the reference
//   rails      a lane output is X/Z or its rails are not complementary (seed run)
//   lane       a lane on its own is not a period-127 sequence equal to the reference at a fixed shift
//   zero-state the core DFF state is all zero at some clock of the seed run
//   period     the serial stream's or the state's smallest period is not 127
//   startup    from some power-up state the macro is not locked (cycle state, start-up quiet) within LOCK clocks
//   reference  the reference is not a period-127 nonzero sequence
`timescale 1ns / 1ps
`include "tb_macro_params.vh"
module tb_macro;
  localparam Q = `PRBS_Q;
  localparam L = `PRBS_L;
  localparam N = `PRBS_NDFF;
  localparam NS = `PRBS_NSTATE;
  localparam PERIOD = 127;
  localparam CLOCKS = 2 * PERIOD + 1;
  localparam BITS = CLOCKS * Q;
  localparam LANEBITS = 2 * CLOCKS;
  localparam LOCK = 16;          // clocks allowed from power-up to the cycle

  reg ck = 1'b0;
  wire ckn = ~ck;
  wire [L-1:0] out, outn;
  `PRBS_TOP dut (.CK(ck), .CKN(ckn), .OUT(out), .OUTN(outn));

`include "tb_common.vh"
  reg lanebits [0:L-1][0:LANEBITS-1];
  reg [NS-1:0] v;
  integer j, p, b, lock, worst_lock, worst_state, shift, found;
  integer e_rails, e_zero, e_lane, e_start;
  reg ok;

  reg cycle_member [0:(1 << N) - 1];  // states of the seed run's first period (filled after the seed run)
  function in_cycle(input [N-1:0] st);
    in_cycle = (^st === 1'bx) ? 1'b0 : cycle_member[st] === 1'b1;
  endfunction

  task show_mismatch(input integer n);
    $display("  serial bit %0d (clock %0d, lane %0d, CK %s): got %b, reference %b", n, n / Q, (n % Q) % L,
             (n % Q) < L ? "low" : "high", got[n], refbits[n]);
  endtask

  initial begin
    e_mismatch = 0; e_rails = 0; e_zero = 0; e_period = 0; e_ref = 0; e_lane = 0; e_start = 0; shown = 0;
    ref_run;
    // Seed run: the DFFs power up at their INIT values (the reference's seed), flag 0.
    #1;
    for (k = 0; k < CLOCKS; k = k + 1) begin
      #2;  // CK low: lanes carry s[qk+j]
      states[k] = dut.s;
      if (dut.s === {N{1'b0}}) e_zero = e_zero + 1;
      for (j = 0; j < L; j = j + 1) begin
        got[k * Q + j] = out[j];
        lanebits[j][2 * k] = out[j];
        if (!((out[j] === 1'b0 && outn[j] === 1'b1) || (out[j] === 1'b1 && outn[j] === 1'b0))) e_rails = e_rails + 1;
      end
      #3 ck = 1'b1;
      #2;  // CK high: lanes carry s[qk+L+j]
      for (j = 0; j < L; j = j + 1) begin
        got[k * Q + L + j] = out[j];
        lanebits[j][2 * k + 1] = out[j];
        if (!((out[j] === 1'b0 && outn[j] === 1'b1) || (out[j] === 1'b1 && outn[j] === 1'b0))) e_rails = e_rails + 1;
      end
      #3 ck = 1'b0;
    end
    compare_bits;
    period_check;
    // Each lane alone: the reference sequence at some shift (127 shifts tried) over all its bits.
    for (j = 0; j < L; j = j + 1) begin
      found = -1;
      for (shift = 0; shift < PERIOD && found < 0; shift = shift + 1) begin
        ok = 1'b1;
        for (b = 0; b < LANEBITS; b = b + 1) if (lanebits[j][b] !== refbits[(b + shift) % PERIOD]) ok = 1'b0;
        if (ok) found = shift;
      end
      if (found < 0) e_lane = e_lane + 1;
      else $display("  lane %0d: the reference sequence shifted by %0d bits (all %0d lane bits)", j, found, LANEBITS);
    end
    ref_check;

    for (i = 0; i < (1 << N); i = i + 1) cycle_member[i] = 1'b0;
    for (k = 0; k < PERIOD; k = k + 1) if (^states[k] !== 1'bx) cycle_member[states[k]] = 1'b1;
    // Start-up from every power-up state (CK low while the state is set). Locked = the core state is one of the
    // seed run's cycle and the start-up is quiet (PRBS_QUIET: flag and flag input 0): with a nonzero state nothing
    // can be injected any more, so the macro runs the seed run's cycle, proven above for two periods.
    worst_lock = 0; worst_state = 0;
    if (e_mismatch + e_rails + e_lane + e_zero + e_period + e_ref != 0) begin
      $display("  start-up sweep skipped: the seed run failed already");
    end else begin
      for (p = 0; p < (1 << NS); p = p + 1) begin
        v = p;
        `PRBS_SET_STATE(v)
        lock = -1;
        #1;
        for (k = 0; k <= LOCK && lock < 0; k = k + 1) begin
          if (in_cycle(dut.s) && `PRBS_QUIET) lock = k;
          else begin #4 ck = 1'b1; #5 ck = 1'b0; #1; end
        end
        if (lock < 0) begin
          if (e_start < 5) $display("  power-up state %b: not locked after %0d clocks (state %b, flag %b)", v, LOCK, dut.s, dut.u_df.state);
          e_start = e_start + 1;
        end else if (lock > worst_lock) begin
          worst_lock = lock; worst_state = p;
        end
      end
      $display("  start-up: %0d power-up states, worst %0d clocks to the cycle (from state %b)", 1 << NS, worst_lock, worst_state[NS-1:0]);
    end

    if (e_mismatch) $display("FAIL mismatch: %0d of %0d serial bits differ from the reference", e_mismatch, BITS);
    if (e_rails) $display("FAIL rails: %0d lane samples are X/Z or not complementary", e_rails);
    if (e_lane) $display("FAIL lane: %0d lanes are not the reference sequence at a fixed shift", e_lane);
    if (e_zero) $display("FAIL zero-state: the DFF state is all zero at %0d clocks of the seed run", e_zero);
    if (e_period) $display("FAIL period: stream period %0s, state period %0d (want %0d)", smallest == PERIOD ? "127" : smallest == 1 ? "1" : "not 127", state_period, PERIOD);
    if (e_start) $display("FAIL startup: %0d of %0d power-up states do not lock to the 127-state cycle", e_start, 1 << NS);
    if (e_ref) $display("FAIL reference: the reference LFSR is not a period-%0d nonzero sequence", PERIOD);
    if (e_mismatch + e_rails + e_lane + e_zero + e_period + e_start + e_ref == 0)
      $display("PRBS-MACRO-SIM PASS q=%0d lanes=%0d dffs=%0d: %0d serial bits (%0d clocks) equal the reference; every lane a shifted reference; period %0d; all %0d power-up states reach the cycle within %0d clocks",
               Q, L, N, BITS, CLOCKS, smallest, 1 << NS, worst_lock);
    $finish;
  end
endmodule
