# The characterizer (issue 10)

Shared helpers (the `.desc` reader, netlist readers, the ngspice runner with one thread, waveform arithmetic) are in
`bench/common/cellkit.py` for every bench; `bench/char/common.py` adds the characterizer's corners and design data.

One bench for every cell with a description (`cells/x/x.desc`, docs/cell-description.md). Nothing in
bench/char names a cell, a pin or a device: pins, pairs, levels, clock, fanout, stated swing and benches come from
the `.desc`; devices and HBTs from the extracted netlist (`make pex CELL=x`, kpex 2.5D CC, of a layout the kit LVS
matches); the function from the Verilog model (`cells/x/x.v`); the area from the LEF; supply, swings, bias and
follower sizes from `make size` (build/sizing/sizes.csv, budget.csv); the Vce limits from budget.csv.

| command | what | time (2 cores) |
|---|---|---|
| `make char CELL=x` | full run, every corner -> build/char/x/char.json | rg_latcht_1 804 s, rg_term50_1 3-5 s, rg_mux2_1 2073 s (loaded machine) |
| `make char-update CELL=x` | commits cells/x/char.json, regenerates lib/*.lib, the datasheet, UNMET.md | |
| `make char-ci CELL=x` (CI) | bits, swing, Vce at typ and slow; op, every arc over the NLDM grid, setup/hold brackets at typ, slow, fast against the three Liberty files; damaged copies | rg_latcht_1 47 s, rg_term50_1 1 s; loaded machine: rg_mux2_1 338 s, rg_sel2_1 331 s, rg_latcht_1 273 s |
| `make lib`, `lib-check` | Liberty from the committed results; committed == regenerated; every limit (max_transition of the input pins, default_max_transition, max_capacitance of the output pins) present and inside every table of the file (`liberty.py limits`; damaged copies: each limit at twice the tables' largest index, every limit removed); each char.json's area equals its LEF (results of the current layout; a LEF with a changed area is told apart) | with the next three: 10 s |
| `make sta-check` | OpenSTA reads each corner without warnings and times a netlist of every cell with no max_slew / max_capacitance violation (damaged netlists: one output overloaded, the inputs driven at twice the transition limit) | |
| `make extremes-check` | every judged or reported extreme on unequal inputs in both orders, one just past its limit; its min/max-exchanged copies caught (below) | 2.5-2.8 s |
| `make datasheet CELL=x`, `datasheet-check` | cells/x/datasheet.md from cells/x/char.json; pictures under build/char/x | |
| `make unmet`, `unmet-check`, `release` | UNMET.md from every char.json; `release` refuses while it holds a row | |
| `make figures`, `figures-check` | the README figure table (bench/char/figures.py): every logic cell and buffer beside the kit's `kit_nearest` cell(s), from cells/*/char.json, the kit's typ/slow Liberty and `make area-share`; committed == regenerated | |

## Corners

typ (mos_tt, hbt_typ, res_typ, 27 C, VDD), slow (mos_ss, hbt_wcs, res_wcs, 85 C, VDD - 10 %), fast (mos_ff,
hbt_bcs, res_bcs, 27 C, VDD + 10 %). VDD and the tolerance from budget.csv. Each ngspice run is its own process
with `set num_threads=1`; `CHAR_JOBS` (2) run at a time.

## Setting

- **Supply and bias.** VDD from the budget; VB from the bias cell's hand CDL (the cell described with kind
  `bias`, rg_bias_1), so the tail current follows the corner as on chip.
- **Input levels.** `level: hbt` pins: high VDD, low VDD - swing. `level: follower` pins: the output of the
  sizing's clock follower (the `clock followers` stage of sizes.csv: npn + tail device at VB) driven at VDD and
  VDD - swing, measured by an operating point at each corner (`levels` run). Swing: the pin's `swing_mV` in the
  `.desc`, else swing_hbt (hbt) or swing_mos (follower) of budget.csv. Inputs are ideal differential PWL sources at
  these levels, so the input transition is exactly the NLDM table's.
- **Operating point (`op` run).** Inputs in every static state (data 0 and 1; sequential cells with the clock on
  and off, a `.nodeset` on the outputs against the balanced operating point): supply current (mean over the states:
  Liberty leakage = I x VDD), small-signal input capacitance of every single-ended input pin = |Im I| / (2 pi f)
  with a 1 V AC source at 1 GHz on that pin alone (largest over the states). `dc` cells: each input pin held at
  VDD - swing, R = swing / I into the pin, against `resistance_ohm` +- `tolerance_pct`.
- **Input capacitance (`cin` run).** Large-signal: each input pair switched over its full swing (20 ps ramps) with
  the others static (sequential cells: clock on while the data switch); C = charge into the pin over the edge
  (beyond its settled base current) / swing, mean of both edges. This is the Liberty pin capacitance and the
  fanout unit (a base switching over the full swing stores more charge than the small-signal value says).
- **Bias cells (`bias` run).** The cell's bias output drives one-finger copies of the `.desc`'s `dc_tail` device,
  drains at `vds_V` moving with VDD; VDD = nominal x 0.9 / 1.0 / 1.1 at every corner: VB, supply current and the
  current per finger, against `current_uA` +- `tolerance_pct` (the schematic bench/bias states the midpoint).
- **Load.** The stated fanout as capacitance: largest `fanout` x the mean large-signal input capacitance of the
  cell's inputs at the level of its outputs (at that corner), on each single-ended output pin.

## Benches

- **Bit pattern (`bits`).** 33 slots of 400 ps (first not sampled), random data (seed 10). Sequential cells: clock
  high in the first half of a slot; data changes at T/4 and 3T/4; outputs sampled T/16 before each clock edge.
  Combinational: every data input random per slot, sampled T/16 before the slot's end. The same events (at mid
  ramp) drive the Verilog model in Icarus (a testbench generated from the `.desc`): every sampled bit must agree.
  |differential output| < 25 % of the stated swing samples as `x`. Swing: mean high - mean low of each pin at the
  samples, against the stated swing (typ: `swing_mV`; slow: `make ft` hbt_switch_swing; fast: `swing_mV`).
- **Arcs.** Latch: D->Q (transparent, clock held on), CK->Q (data changes while holding, the clock edge opens the
  latch). Flip-flop: CK->Q. Combinational: every input to every output, sensitized by the first side-input
  assignment of the model's truth table that toggles the output; sense from the truth table (both: non_unate).
  Each table point: delay = 50 % crossing of the differential input to the 50 % crossing of the differential
  output; transition 10-90 % of the differential output between its settled levels. Grid: input transition 5, 15,
  30, 60 ps x load 2, 15, 40, 80 fF per output pin; all loads of an arc in one ngspice process.
- **Setup / hold (sequential).** The data edge is scanned from -20 to +30 ps (2 ps) against the capture edge
  (latch: clock falling; flip-flop: clock rising, each test after a cycle that captures the opposite value).
  Pass: the output holds the new value at the end of the cycle. Setup (hold) = the smallest offset from which every
  larger offset of the scan passes, per data direction.
- **Toggle rate (`toggle` bench).** Latch: two instances as a divide-by-2 (master D = slave QN); flip-flop: QN fed
  back to D. Clock grid 2, 5, 10, 20 ... 80 GHz, then bisection to 1 GHz. A rate passes when, over 12 periods after
  6 of warm-up, the output makes one transition per period, alternating, each half-cycle reaching 90 % of the stated
  swing. Fanouts of the `.desc`: (fanout - 1) x input C added on each output. Start-up: a `.nodeset` and a current
  kick on the first stage's output. A run ngspice gives up on (timestep too small) is retried with 10 ps kick edges
  (instead of 5 ps), then also with a 1 ps step limit; only then does the rate count as failing, with the reason
  (rg_dff_1 slow 30 GHz stopped where the 5 ps kick ends under every solver option tried, and divides with 10 ps).
- **Half-rate MUX (kind `mux`).** Two data pairs, one clock pair, one output pair; `latched:` in the `.desc` names
  the data input the internal latch re-times (transparent while the clock is low, shown on the output while it is
  high); the other passes while the clock is low. Bits: the sequential pattern above (data change at T/4 and 3T/4,
  samples before each clock edge: the latched input while high, the passing one while low). Arcs: clock -> output
  on the rising edge (the latched input appears; `rising_edge`) and on the falling edge (the passing input appears;
  `falling_edge`), each measured with the latched input at v and the passing one at 1 - v set while the clock is
  low, both directions per table point; passing input -> output (combinational, clock low). Setup/hold of the
  latched input against the rising clock edge (one test cycle, sampled while the clock is high). Liberty: a `latch`
  group (enable `!CK`, data_in the latched pin), output function `(CK&IQ)|(!CK&B)`. Input capacitance with the
  clock low (both data pairs carry current). **Data rate (`toggle` bench of a mux):** the clock on the toggle grid,
  both data inputs re-timed (random bits, seed 7, each changes a quarter period after the rising clock edge, where
  neither is shown), 4 periods of warm-up and 16 measured (32 bits); the same events drive the Verilog model. A
  clock passes when at the best common sampling phase (24 scanned per bit) every bit equals the model's and the
  differential output reaches 90 % of the stated swing on every bit (eye >= 90 %); load (fanout x input C) on each
  output. Reported as the clock and the data rate (2 x clock).
- **Data rate of a combinational cell or buffer (`toggle` bench of kind `comb` / `buffer`).** PRBS7 on the input of
  the cell's first arc (other inputs static at its sensitizing values), ramps of a quarter bit (at most 20 ps), 8 bits
  of warm-up and 48 measured; the same events drive the Verilog model. A rate passes when at the best common sampling
  phase (scanned over two bits from the start of the input bit, so a delay beyond one bit is allowed) every bit
  equals the model's and the differential output reaches 90 % of the stated swing on every bit (eye >= 90 %, the
  buffers' figure of issue 12); load fanout x input C (and `load_ohm`). Grid in Gb/s as the toggle grid, bisection
  to 1 Gb/s.
- **Vce.** Every HBT of every extracted instance, largest Vce over every transient, against budget `vce_limit`
  (model vce_max 1.6 V; fails at or above), margin to `vce_min_rating` (1.4 V) reported.

## CI subset (`make char-ci CELL=x`)

Every CI run (`char.py ci`, and its damaged runs) simulates the extracted netlist with kpex's identical parallel nMOS
fingers as one device with m = their count and the capacitors between the same two nodes summed
(`cellkit.merge_parallel`, `Cell.prep(merge=True)`; the macro's extracted CI run does the same): the same circuit
(the kit's subcircuit passes m to PSP's mult), so the re-simulation differs from the full run's only by the time
steps ngspice picks for it: every re-simulated Liberty entry lies within 1.1 % of the full run's tables (largest:
rg_mux2_1 BN->ZN rise_transition at 5 ps, 15 fF, typ and fast; `make lib-resim-check`), and it runs 3 to 10 times faster (rg_dff_2: 292 nMOS
fingers -> 16 devices, 127 capacitors -> 109). The full run (`make char`) simulates the netlist as extracted.
(Issue 26: without it the test command took 93 minutes on 2 cores of a 2.0 GHz Xeon.)

levels + op + bits at typ and slow (swing, Vce, every bit against the model). **The Liberty files against a
re-simulation, not against the stored results** (issue 18; `libverify.py`): at typ, slow and fast CI re-runs the
operating point (supply current, large-signal input capacitance of every input pin, the op without its small-signal
AC part), every arc of the cell over the whole NLDM grid (the full run's own deck, so a right table is reproduced to
within a few tenths of a per cent; a fresh ngspice run on the extracted netlist) and, for a sequential cell, each setup and hold constraint at two data offsets that bracket the
stored one (half a scan step above it the capture must pass, one and a half steps below it fail). Then every entry
type of the three Liberty files is compared with that re-simulation: cell_rise / cell_fall / rise_transition /
fall_transition of every timing group at every re-simulated point, within 10 % of the table's entry (the rise of the
negative pin of a pair is the pair's fall); timing_sense from the sign with which the simulated output answered the
simulated input edge, times the two pins' polarities (non_unate where the Verilog truth table has both senses);
timing_type of a clock arc from the direction of the simulated clock edge on that pin; setup/hold must lie in the
re-simulated bracket; pin capacitance and cell_leakage_power within 10 %; every timing group of the file must be
one that was re-simulated and every re-simulated one must be there; a combinational cell's output functions must
equal the Verilog model's truth table (Icarus, in the CI run; the model is the one the bit pattern holds to the
extracted netlist), a sequential cell's ff/latch group (clocked_on / enable, next_state / data_in) and output
functions must say what its re-simulated arcs did (the clock level at which the data passed, the edge that moved the
output). And each file as a whole: its header against the conditions CI's runs of that corner actually ran at
(issue 29; `verify_header`): ci.json records per corner the kit's corner library sections every deck loaded
(`.lib cornerMOSlv.lib` / `cornerHBT.lib` / `cornerRES.lib`), the supply of every deck (`Vsup`) and the analysis
temperature ngspice reported in every log ("Doing analysis at TEMP"), and the VB of its levels run;
nom_temperature and operating_conditions temperature must equal that temperature, nom_voltage, operating_conditions
voltage and voltage_map VDD that supply, voltage_map VB that VB (each written as liberty.py writes them, 3 decimals),
the comment's corner text (model corners, temperature, VDD) the same, operating_conditions and
default_operating_conditions the file's corner; runs of one corner that disagree among themselves fail too. And its
limits (issue 27; `liberty.limit_faults`): every input pin a table is related to has a max_transition (OpenSTA
applies default_max_transition to output pins only), every output pin with tables a max_capacitance, the library a
default_max_transition, each no larger than the largest index of every table it bounds (liberty.py writes them from
the tables' own axes: 60 ps, 80 fF). The 10 % (and the other limits of the checks)
are in the technology table (src/tech/check_limits.hpp, written to budget.csv by `rulegrid size`).
The stored results the datasheets and the README figure table are written from (cells/x/char.json) are held to the
same re-simulation (`verify_stored`): the static supply current and every input capacitance per corner, every
output's swing, the bit pattern's supply current and its largest HBT Vce at typ and slow, within 10 %. The toggle
and data rates (and the energy per bit made from them) are not re-simulated in CI: they come from the full runs only.
`make lib-resim-check` runs this for every cell against the whole files (a cell of the files that CI did not
re-simulate fails). What it cannot see: a rise/fall swap (or an exchange of the two clock-edge arcs of the mux)
whose two values lie within 10 % of each other, and a constraint error below the bracket's width (2 ps of the scan
step on each side).

Damaged copies, each must be caught: the extracted netlist with the resistor from the supply to the first
output halved (swing check, typ); the Verilog model with its first output inverted (bit comparison of the CI run);
the `.desc` with two pins swapped (bench/char/damage.py; bits/swing or the description check); each kind of
damaged Liberty entry of the cell (`libverify.py selftest`, liberty.py DAMAGE_KINDS: a cell_rise table halved or
transposed, a timing_sense inverted, a clock edge made the other, a setup or hold constraint moved by 3 scan steps,
a pin capacitance or the leakage doubled, a timing group removed, an output function negated, the storage group's
clock inverted, an output's max_capacitance or an input's max_transition at twice the tables' largest index; each in
one corner's file, the kinds taking the corners in turn; with the file's first cell also the kinds of the whole file:
default_max_transition doubled and each header condition, one at a time, made the one another corner's file states),
which must fail naming the cell (or `library`), the corner and the entry, and the stored results with the supply
current or the swings x 1.5; cells whose function changes when
their first two data inputs are exchanged (a mux; a combinational cell whose Verilog truth table is not symmetric in
them, e.g. the selector, not XOR or AND; bench/char/damage.py asymmetric): the extracted netlist with those two
input pairs exchanged at the subcircuit ports (bit comparison, typ, 9 slots). `lib-check`, `datasheet-check`,
`unmet-check` compare the committed files with the ones regenerated from cells/*/char.json; `sta-check` runs
OpenSTA on each corner and fails on any max_slew / max_capacitance violation of its netlist (the netlist feeds a pin
from the previous output only while the net's load stays within that output's max_capacitance: rg_bufo50_1's input,
up to 128.7 fF at slow, is larger than any output's 80 fF, so it is driven from ports).

**Beyond the tables** (issue 27). A timer may use a cell only inside its NLDM tables (input transition 5-60 ps, load
2-80 fF per output pin); the limits say so and OpenSTA reports a use past them (`make case-c-lim1`: rg_sel2_1 at
200 ps / 300 fF gives max_slew on every input pin and max_capacitance on Z and ZN). The README figure table reads our
tables inside their axes only: a delay whose FO load lies past 80 fF is not given (rg_bufo50_1: FO4 at typ, FO1 and
FO4 at slow; their former 3.6 / 4.2 / 4.2 ps were the 80 fF entries read as if they were the load's).

**Every extreme on unequal inputs, in both orders** (issue 28; `make extremes-check`, `extremes.py`,
tests/cases/extremes/cases.json): each worst, least or greatest value the characterizer judges, reports or writes is
taken by one named function (benches.py: `vce_max` an HBT's largest Vce over a transient, `merge_vce` over the runs
and benches, `worst_device` over the HBTs, `settled_from` setup/hold from a scan, `pass_bounds` the sweep's highest
passing rate, `sample_swings` the swing; libverify.py: `bracket` of a re-simulated constraint, `largest_deviation` of
each Liberty check line; prbs/macro_spice.py `worst_vce` of the macro runs). Each is fed unequal inputs as listed and
reversed, one value just past its budget.csv limit (vce_limit, swing_hbt, liberty_resim_tolerance), judged by the
production judge (char.py checks_corner, libverify.Report, macro_spice.judge_vce): value, verdict and the element
named must be right; the listed production callers must call these functions. Damaged copies: each function with
min and max exchanged (the swing: its high and low means), each caller without its call; all caught. About 3 s on
2 cores. Not held yet: the smallest eye / half-cycle swing of the rate benches (toggle_run, rate_run,
data_rate_run) and its best phase, op_bench's largest small-signal input capacitance over the states, an arc's
settled high / low levels (10-90 % points), liberty.py's limits taken from the tables' largest index
(max_transition, max_capacitance) and limit_faults' smallest table top, and outside bench/char the worst Vce of
bench/cdl and bench/stacks and bench/budget's worst collector current.

**Every gate at its stated limit** (issue 19; `make gates-check`, `gates.py`, tests/cases/gates/gates.json): for
each gate with a stated limit (the Liberty comparison's 10 %, UNMET.md's 3 %, Vce below BVceo 1.6 V, the 90 % eye,
each cell's stated swing, the bias cell's tail current +- 10 % and the row's, the row's 1 % start-up, the
termination's 50 ohm +- 20 %; the current-budget bench's ICMAX 3.5 mA per emitter and its switching-swing bound)
the limit in use (technology table via budget.csv, the cell's .desc, what CI's runs
judged by) must equal the one the case file states, and the gate's own code, fed values 0.6 % of the limit past it
on each side it guards, must fail, and 0.6 % inside, must pass. Damaged copies: budget.csv with one limit widened.
The shared case `../shared/cases/c-tol1` (`make case-c-tol1`) does the same through the whole Liberty check with
real files: rg_latcht_1's D->Q cell_rise table 10.6 % off on either side is rejected, 6.4 / 7.6 % off accepted.

## Unmet figures in CI

A failed figure fails `make char-ci-x` unless UNMET.md lists it (same figure, cell, corner) with a measured value
within 3 % of the re-measured one: then it is printed as `KNOWN (listed in UNMET.md ...)`. A figure that got worse,
or one not listed, fails; `make release` refuses while UNMET.md holds any row; `unmet-check` keeps UNMET.md equal to
the list regenerated from cells/*/char.json, so a row cannot be dropped by hand.

## Agreement with the former bench (bench/latch, deleted)

On the v1 latch (3.86 mA tail, before the merge of the v2 sizing) both benches ran on the same extraction: swing
typ 319/320 mV (former 320/319), slow 255 mV (250), Vce max typ 1.107 V (1.104), bits 64 of 64 at every corner;
D->Q at about one fanout (6 fF, 15 ps input) 3.1 ps mean (3.3 ps), CK->Q 8.1 ps (8.6 ps). Moved: the FO4 delays
came out 15-20 % shorter with the small-signal input capacitance as the fanout unit (the former bench loaded with 4
extracted latches, whose bases switch over the full swing): the characterizer now uses the large-signal input
capacitance (charge over a full-swing edge), about twice the 1 GHz value for an HBT base. The toggle sweep did not:
the divider locked into its balanced mode at 27 GHz typ FO1 (former 42 GHz); the two decks differed only in the
start-up (the former bench's `.nodeset` and kick on the master output), and the former bench on the same extraction
passed at 30 and 40 GHz, so the characterizer now starts the divider the same way (not re-run on the v1 layout). The OCTC eq. (7) comparison of the former datasheet
named devices of one cell and is not carried over. The former datasheet's figures were of the v1 sizing; the v2
latch (1.09 mA) has its own in cells/rg_latcht_1/datasheet.md.
