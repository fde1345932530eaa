// The reference run and the stream checks shared by the PRBS proofs (prbs/tb_prbs.v, prbs/tb_macro.v). Included
// inside the testbench module after its localparams PERIOD, CLOCKS, BITS and N; it declares the reference
// (prbs/ref_lfsr.v) and what the checks below use (refbits, got, states, i, k, smallest, state_period, shown,
// periodic, e_mismatch, e_period, e_ref). The testbench adds its own task show_mismatch(n), which prints one
// differing bit its way.
  reg rclk = 1'b0, rrst = 1'b1;
  wire rout;
  wire [7:1] rstate;
  ref_lfsr reference (.clk(rclk), .rst(rrst), .out(rout), .state(rstate));

  reg refbits [0:BITS-1];
  reg got [0:BITS-1];
  reg [N-1:0] states [0:CLOCKS-1];
  integer i, k, smallest, state_period, shown;
  integer e_mismatch, e_period, e_ref;
  reg periodic;

// Reference: synchronous reset to the seed, then one serial bit per clock into refbits (a zero or X state counts
// against the reference).
task ref_run;
  begin
    rrst = 1'b1; #1 rclk = 1'b1; #1 rclk = 1'b0; rrst = 1'b0;
    for (i = 0; i < BITS; i = i + 1) begin
      refbits[i] = rout;
      if (rstate === 7'b0 || ^rstate === 1'bx) e_ref = e_ref + 1;
      #1 rclk = 1'b1; #1 rclk = 1'b0;
    end
  end
endtask

// Every collected bit against the reference (the first five differences shown).
task compare_bits;
  begin
    for (i = 0; i < BITS; i = i + 1)
      if (got[i] !== refbits[i]) begin
        e_mismatch = e_mismatch + 1;
        if (shown < 5) begin
          show_mismatch(i);
          shown = shown + 1;
        end
      end
  end
endtask

// Period of the collected stream and of the DFF state: 127 is prime, so a stream with period 127 that is not
// constant has no smaller period (any period p gives period gcd(p, 127) = 1).
task period_check;
  begin
    periodic = 1'b1;
    for (i = 0; i + PERIOD < BITS; i = i + 1) if (got[i] !== got[i + PERIOD]) periodic = 1'b0;
    smallest = periodic ? PERIOD : 0;
    periodic = 1'b1;
    for (i = 1; i < BITS; i = i + 1) if (got[i] !== got[0]) periodic = 1'b0;
    if (periodic) smallest = 1;
    state_period = 0;
    for (k = 1; k < CLOCKS && state_period == 0; k = k + 1) if (states[k] === states[0]) state_period = k;
    if (smallest != PERIOD || state_period != PERIOD) e_period = 1;
  end
endtask

// The reference must itself be a period-127, non-constant stream (so a broken reference cannot pass).
task ref_check;
  begin
    periodic = 1'b1;
    for (i = 1; i < BITS; i = i + 1) if (refbits[i] !== refbits[0]) periodic = 1'b0;
    if (periodic) e_ref = e_ref + 1;
    for (i = 0; i + PERIOD < BITS; i = i + 1) if (refbits[i] !== refbits[i + PERIOD]) e_ref = e_ref + 1;
  end
endtask
