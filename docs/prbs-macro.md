# The PRBS macro (issue 13): state and measurements

Status (December 2026, session 9: the start-up detector rebuilt with one AND between flip-flops; its figures in
the section "Start-up detector" and in "Placed and routed macro"; session 10 (issue 21): the schematic run, its rates,
power and FOM (9) remade on that macro; figures of the earlier macro (two-register detector, six rows) are marked as
such where they are still shown; the rest as of session 8): item 1 (netlists, start-up, Icarus proof) is done for q = 2, 4, 8. Items 2-3 for
q = 4: the macro is **placed and routed by rulegrid** (`make macro Q=4`: floorplan, the cells' grid router on a macro
grid drawn on Metal4/Metal5, TopMetal1 power straps with via stacks, rail and VB fill, our GDS writer with the cells
as references, the macro's LEF) and its merged GDS is **DRC clean** in the kit's deck, **LVS matches** (deep) the
netlist of the cells' hand CDLs, and the current check of its wiring **passes** (section "Placed and routed macro").
Not met: pairs run beside each other for 82 % of their wire but are not equal in length, and the clock tree is not
balanced in wire (measured below); the OpenROAD side-by-side and the extracted run (item 4) are in docs/prbs-macro-run.md.
Every number below was printed by the command named beside it.

## Netlists (`rulegrid prbs --macro`, `make prbs-macro`)

Structure and the counts table (generated): docs/prbs.md, section "The macro". In short, per q: the T^q core, a
start-up (rg_and2_1 over the DFFs' complement rails, pipelined: one AND between two flip-flops, a register level
after every AND level -> flag rg_dff_1 -> one rg_xor2_1 into one DFF's input; section "Start-up detector" below),
q/2 rg_mux2_1 (the paper's single 8-to-4 stage: lane j = mux(A = Y[j+q/2], B = Y[j]), lane rate = 2 x clock), an
rg_bufclk_1 tree of fanout <= 4 with every clock load at the same depth, rg_bufo50_1 per lane loaded by rg_term50_1,
rg_term50_1 on the clock input, one rg_bias_1 per 1024 VB-gated tail fingers (counted from the hand CDLs).
Outputs: `build/prbs/q<q>/rg_prbs7_q<q>_macro.v` (cell models), `.cdl` (instances of the hand CDLs), `.lvs.cdl` (the
cells' CDLs + the macro: the LVS reference), `.summary`.

Cell counts beside the paper (its q = 8 chip: "eight XOR gates, eight D-flip-flops, and two clock buffers" for the
generator, Sec. IV-A; the 8-to-4 MUX is "repeated four times", Sec. IV-B4; no start-up circuit described):

| | rulegrid q = 8 | paper q = 8 |
|---|---|---|
| DFF (core + start-up flag + detector registers) | 8 + 1 + 6 | 8 |
| XOR (core + start-up) | 8 + 1 | 8 |
| AND (all-zero detector) | 7 | - |
| 2:1 MUX | 4 | 4 |
| clock buffers | 8 (1 root + 2 + 5 leaves, 19 loads, fanout <= 4) | 2 (generator only) |
| max generator fanout (gate inputs, Table I sense) | 3 | 2 |

## Icarus proof (`make prbs-macro-sim`, in TEST_TARGETS)

From the cells' own Verilog models (cells/<cell>/<cell>.v), clock driven into the macro's CK/CKN port (through the
rg_bufclk_1 tree), lanes sampled at the rg_bufo50_1 outputs in both clock halves:

| q | seed run: serial bits equal to prbs/ref_lfsr.v | lanes (each the reference at a shift) | power-up states tried | worst clocks to lock |
|---|---|---|---|---|
| 2 | 510 of 510 (255 clocks) | lane 0: shift 0 | 16384 (all, incl. all-zero) | 10 |
| 4 | 1020 of 1020 | lane 0: 3, lane 1: 67 | 16384 | 10 |
| 8 | 2040 of 2040 | 0: 68, 1: 100, 2: 5, 3: 37 | 32768 | 12 |

Power-up states: every core DFF, the flag and the six detector registers (the detector of session 9, below; with
the earlier two-register detector: 1024 / 1024 / 2048 states, worst 7 / 7 / 9 clocks). "Locked" = the core state is one of the
seed run's 127 states and the start-up is quiet (the flag and its input are 0: nothing more can be injected), so from
there the lanes are the seed run's. Damaged copies, each caught with its check named (mk/prbs.mk): every core XOR tap moved (mismatch),
start-up bypassed (`nostart`: FAIL startup only; the all-zero state then stays), detector input on the wrong rail,
lane MUX inputs swapped (lane), one DFF on the inverted clock, inject XOR on the flag's complement; the CDL with
u_d0's D/DN swapped fails `prbs/check_macro_cdl.py` (the CDL against the Verilog, port order from the hand CDLs).
Cost: `nice -n 5 make prbs-sim prbs-macro-sim prbs-docs` 76.9 s wall, 75.7 s user with the six-register detector
(16x the power-up states; before: `taskset -c 0,1 make prbs-macro-sim` 33 s wall, 17 s user) (about 30 Icarus runs; a damaged
copy that fails the seed run skips the power-up sweep).

Models: the zero-delay models of a differential clock pass through (1,1) and X between two states when a chain of
rg_bufclk_1 models drives them; rg_dff_1.v now clocks on the differential edge (0,1) -> (1,0) and rg_mux2_1.v's latch
holds during such a transit (before: every DFF behind the tree went X at the first edge).

Timing: each detector chain (<= 3 ANDs) plus a DFF's setup must fit in one clock period, or a partly settled chain
can inject a false 1. The first version (one chain of DFFs - 1 = 6 ANDs) did exactly that in the schematic run at a
30 GHz clock (it passed with the start-up path removed: `prbs/macro_spice.py --macro-cdl` with u_d5 fed by s6
directly); the two-register detector that followed (chains of <= 3 ANDs) passed the schematic run of session 8 up
to 35 GHz (earlier macro and cells; that table is no longer shown), but not the extracted macro at 12.5 GHz (next
section).

### Start-up detector: one AND between two flip-flops (session 9)

The two-register detector (groups of <= 4 inputs, chains of <= 3 rg_and2_1; q = 4: u_a0 -> u_a1 into u_dp0 and
u_a2 -> u_a3 -> u_a4 into u_dp1, then u_a5 into the flag) failed in the extracted macro at a 12.5 GHz clock: the
3-AND chain did not settle within the 80 ps period, so u_dp0 and u_dp1 held halves of neighbouring states, the flag
fired falsely and the lanes slipped once per period (bench/prbsx/results/detector-diag.txt, docs/prbs-macro-run.md).
Now `rulegrid prbs --macro` builds it with tech::macro_rules().startup_and_chain_max = 1 (src/tech/macro_rules.hpp;
src/prbs/macro.cpp unchanged in method, one comment and the docs/prbs.md text): groups of at most 2 inputs, each one
rg_and2_1 registered in a DFF, a group of one input registered too, level after level, so

- every rg_and2_1 takes all four input rails straight from an rg_dff_1 (a core DFF's complement or a detector
  register): one AND between any two flip-flops of the detector (also, every B input has the flip-flop swing);
- every partial product reaching the final AND has passed the same number of registers (two, for 7 or 8 inputs):
  all partials describe the same state; the flag says "the state was all zero three clocks ago" (was two).

q = 4 (7 core DFFs): level 1 u_dp0 = ~s[0] (alone), u_dp1..u_dp3 = ~s[1]&~s[2], ~s[3]&~s[4], ~s[5]&~s[6] (u_a0..u_a2);
level 2 u_dp4 = zp0&zp1, u_dp5 = zp2&zp3 (u_a3, u_a4); u_a5 = zp4&zp5 into the flag u_df.

| q | rg_dff_1 before -> now (core + flag + detector registers) | rg_and2_1 | clock loads, rg_bufclk_1 (levels) before -> now |
|---|---|---|---|
| 2 | 10 -> 14 (7 + 1 + 2 -> 7 + 1 + 6) | 6 -> 6 | 11, 4 (1+3) -> 15, 5 (1+4) |
| 4 | 10 -> 14 (7 + 1 + 2 -> 7 + 1 + 6) | 6 -> 6 | 12, 4 (1+3) -> 16, 5 (1+4) |
| 8 | 11 -> 15 (8 + 1 + 2 -> 8 + 1 + 6) | 7 -> 7 | 15, 5 (1+4) -> 19, 8 (1+2+5), clock depth 2 -> 3 |

(docs/prbs.md's generated table, `make prbs-docs`; build/prbs/q<q>/rg_prbs7_q<q>_macro.summary.) The unit test
(tests/unit/test_prbs.cpp, `make unit-test`) checks both properties on the generated netlists of q = 2, 4, 8: every
AND's input rails are driven by an rg_dff_1, and every core DFF's complement reaches the flag DFF's D through the same
number (2) of detector registers. On this netlist ngspice's default operating point ends in NaN; the schematic run
(`prbs/macro_spice.py`) and the extracted runs (`bench/prbsx/xrun.py`) now both take it from ngspice's transient op
alone (one shared definition, below). Extracted, the new detector holds the sequence at 12.5 GHz:
docs/prbs-macro-run.md.

## Schematic run of the q = 4 macro (`prbs/macro_spice.py`: `make prbs-macro-spice`, `make prbs-macro-sweep`)

The macro of today: the one-AND start-up detector (39 instances, 252 HBTs), the cells' hand CDLs as in this tree.
ngspice 45 with the kit's corner models, the macro's CDL (rg_prbs7_q4_macro.cdl) over the cells' hand CDLs (every
device, no wiring or layout parasitics), VDD and corners as bench/cdl (build/sizing/budget.csv: 3.05 V typ, x 0.9 at
slow), an ideal differential clock (swing 0.45 V, edges min(10 ps, T/10)) at CK/CKN. No INIT: the run starts from
the DC operating point and the start-up circuit brings it to the sequence. **Operating point:** ngspice's transient
op alone (`optran 0 0 0 10p 10n 0`: no first iteration, no gmin or source stepping, a 10 ns pseudo-transient at 10 ps
steps with the sources at their t = 0 values), defined once in prbs/macro_spice.py (`OP_LINES`, `add_op_args`) and
used by bench/prbsx/xrun.py too; `--default-op` gives ngspice's own sequence, which fails on this netlist
(`python3 prbs/macro_spice.py --q 4 --clock-ghz 12.5 --clocks 34 --cells cells --default-op --out DIR`: exit 1 after
17.6 s; dynamic and true gmin stepping and source stepping fail, then "Transient op failed, timestep too small ...
trouble with xm.xu_x0.xqa1"); `make prbs-macro-spice` as it stood before this change exited 2 the same way (77 s wall,
`taskset -c 2,3`, 10 GHz then). Every line quoted here: prbs/results/macro-spice.txt. Pass = after 16 clocks each lane's next 32 bits
equal the reference at one shift, and lane 1's shift minus lane 0's equals the Icarus proof's (64); the sampling
phase is the one with the widest eye. Each run's first line states the supply current (averaged after the
warm-up), the power, the power per lane and, on a PASS, FOM (9) at the run's lane rate (below).

`make prbs-macro-spice` (typ, PRBS_SPICE_GHZ = 12.5 GHz, 34 clocks; `taskset -c 2,3`: 86 s wall, including
prbs-macro-sim): PASS, shifts 31 / 95, smallest |differential| 301 mV, 222.0 mA, 677 mW (339 mW per lane), FOM (9)
3.87 pJ/bit, worst Vce 1.475 V; the copy of the CDL with u_x0's A input on another DFF (s5) FAILS (no shift fits;
both runs in parallel).

| corner | clock (GHz) | lane (Gb/s) | 32 bits x 2 lanes | smallest \|differential\| at the sample (mV) | supply (mA) | power (mW) | per lane (mW) | FOM (9) (pJ/bit) | worst HBT Vce (V, 252 HBTs) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 12.5 | 25 | pass | 301 | 222.0 | 677 | 339 | 3.87 | 1.475 |
| typ | 25 | 50 | pass | 296 | 220.0 | 671 | 335 | 1.92 | 1.449 |
| typ | 30 | 60 | pass | 244 | 219.9 | 671 | 335 | 1.60 | 1.427 |
| typ | 35 | 70 | pass | 183 | 220.1 | 671 | 336 | 1.37 | 1.414 |
| typ | 40 | 80 | pass | 110 | 219.9 | 671 | 335 | 1.20 | 1.414 |
| typ | 42.5 | 85 | pass | 78 | 219.7 | 670 | 335 | 1.13 | 1.416 |
| typ | 45 | 90 | **fail** (samples within 75 mV of 0: no bits) | 49 | 219.5 | 670 | 335 | - | 1.415 |
| typ | 50 | 100 | **fail** | 16 | 219.4 | 669 | 335 | - | 1.418 |
| typ | 55 | 110 | **fail** | 16 | 219.1 | 668 | 334 | - | 1.414 |
| slow | 10 | 20 | pass | 337 | 224.2 | 615 | 308 | 4.40 | 1.485 |
| slow | 12.5 | 25 | pass | 339 | 224.3 | 616 | 308 | 3.52 | 1.485 |
| slow | 15 | 30 | pass | 341 | 224.1 | 615 | 308 | 2.93 | 1.489 |
| slow | 20 | 40 | pass | 316 | 222.1 | 610 | 305 | 2.18 | 1.471 |
| slow | 25 | 50 | pass | 254 | 221.3 | 608 | 304 | 1.74 | 1.437 |
| slow | 30 | 60 | pass | 165 | 221.2 | 607 | 304 | 1.45 | 1.427 |
| slow | 35 | 70 | pass | 78 | 220.8 | 606 | 303 | 1.24 | 1.431 |
| slow | 40 | 80 | **fail** | 12 | 220.6 | 605 | 303 | - | 1.428 |

Three runs of `make prbs-macro-sweep` (each prints its sorted result lines; `taskset -c 2,3` / `2,3,4`, two runs at a
time): `PRBS_SWEEP_GHZ="12.5 25 30 35 40" PRBS_SLOW_GHZ="10 12.5"` 190 s wall; `PRBS_SWEEP_GHZ="45 50 55"
PRBS_SLOW_GHZ="15 20 25"` (one make with `prbs-macro-fft`, `-j3`) 179 s; `PRBS_SWEEP_GHZ="42.5" PRBS_SLOW_GHZ="30 35
40"` 117 s. A sample within 25 % of the 0.3 V lane swing of 0 (bench/cdl's X_FRACTION) is no bit. Highest passing
clock, schematic: **typ 42.5 GHz (85 Gb/s per lane)**, 45 GHz fails; **slow 35 GHz (70 Gb/s)**, 40 GHz fails. These
are schematic figures: an upper bound. The extracted macro (its wiring: 13,824 um of Metal4/Metal5, `wirelength_um` of the .route) holds 12.5 GHz
at typ and 10 GHz at slow (docs/prbs-macro-run.md): the 25 Gb/s target is met at typ on the extracted run, not on this
one. Worst Vce 1.489 V (slow, 15 GHz) is below the 1.6 V target of the model's vce_max and above the kit's 1.4 V
BVCEO minimum. (The schematic run of session 8, on the earlier two-register macro and the cells of that day, passed
up to 35 GHz and drew 175.3 mA; those figures describe no macro of this tree.)

The same operating point on the other macros of the generator (`python3 prbs/macro_spice.py --q Q --clock-ghz 12.5
--clocks 34 --cells cells --out DIR`, typ): q = 2 PASS (301 mV, 196.9 mA, 601 mW, 226 HBTs, 30.9 s wall), q = 8 PASS
(four lanes on the Icarus shifts, 300 mV, 292.5 mA, 892 mW, 223 mW per lane, 330 HBTs, 61.0 s wall).

Spectrum (`make prbs-macro-fft`, typ, 12.5 GHz clock, 146 clocks, lane 0, 2 x 127 bits after the warm-up; run in the
same make as the second sweep above): PASS, lines 196.85 MHz apart (R/127 = 196.85 MHz), all 62 below R/2 within
40 dB of the largest, the bins halfway between them 47.2 dB lower (median; they exist because a lane's even and odd
bits take different paths through rg_mux2_1). Its run line: PASS, 301 mV, 221.9 mA, 677 mW (338 mW per lane), FOM (9)
3.87 pJ/bit. Plot: docs/prbs-macro-fft.png. The check fails when the window is off (`build/venv/bin/python
prbs/macro_fft.py --run build/prbs/spice/fft_typ_12.5 --clock-ghz 12.4 --lanes 2 --lane 0`: FAIL, halfway bins
0.1 dB lower).

**Power and FOM (9).** Eq. (9) of the paper: FOM = Power / (log2(Length) x bitrate); with log2 = 7 for the 2^7 - 1
sequence as its Table VI uses it (243 mW, 23 Gb/s -> 1.51 pJ/bit), Power the whole generator's (the paper's 243 mW
holds the core, the clock tree, one 2:1 MUX and one output buffer) and bitrate that of one output: here one lane,
2 x the clock. Both runs that measure the macro's power print it (prbs/macro_spice.py and bench/prbsx/xrun.py, one
function `fom9()`; on a PASS only). The current macro at typ, 25 Gb/s per lane:

| run | command | supply (mA) | power (mW) | per lane (mW) | FOM (9) (pJ/bit) |
|---|---|---|---|---|---|
| schematic (hand CDLs, no parasitics) | `make prbs-macro-spice` | 222.0 | 677 | 339 | 3.87 |
| extracted (cells' own kpex + the wiring's; CI) | `make prbs-macro-xci` | 221.8 | 676 | 338 | 3.87 |

The CI line prints the expression with the measured power: "FOM (9) 676.5 mW / (7 x 25 Gb/s) = 3.87 pJ/bit" (with
the power rounded to 676 mW first it would be 3.86). Timing and every line: bench/prbsx/results/xci-one-and.txt,
prbs/results/macro-spice.txt. The power is the whole macro's (two lanes, the start-up detector, the clock tree, two
rg_bufo50_1 with their terminations, two rg_bias_1); per lane it stands against the paper's 60 mW (target < 60 mW per
lane: **unmet**, UNMET.md), the FOM (9) against the paper's 1.51 pJ/bit.

## Floorplan (`make macro Q=4`, first step)

Method (src/prbs/floorplan.hpp): one cluster per leaf clock buffer (its <= 4 loads; every other cell joins the cell
it feeds or is fed by); two rows per cluster, loads dealt to them in turn and alternately right and left of the leaf
buffer's column; all leaf buffers in one column, the root beside the middle one; rows flipped in pairs (shared rails,
docs/template.md). A bias domain (one rg_bias_1) is a run of whole clusters, so no row's VB track joins two domains;
the bias cell sits in its domain's middle cluster. Widths from the cells' .sym; a macro cell without one (no
layout yet) gets an empty slot of PRBS_RESERVE_SITES_<cell> sites (mk/prbs.mk), named "reserved" in the report.

| q | rows | outline (um) | area (um2) | root -> leaf (um) | leaf -> load (um) | HPWL (um, cell centres) |
|---|---|---|---|---|---|---|
| 2 | 8 | 566.88 x 151.20 | 85,712 | 73.44 .. 149.04 | 58.50 .. 142.80 | 11,586 |
| 4 | 8 | 566.88 x 151.20 | 85,712 | 73.44 .. 149.04 | 58.50 .. 142.80 | 12,798 |
| 8 | 10 | 585.12 x 189.00 | 110,588 | 73.44 .. 149.04 | 52.98 .. 202.32 | 16,666 |

(The macro of today, one-AND detector, cells of this tree; the floorplan alone, without the macro's margins:
`build/tool/rulegrid prbs --q 2 --q 4 --q 8 --poly 'x^7+x^6+1' --macro --place --cells cells --out DIR`, the
`rows`, `width_um`, `height_um`, `area_um2`, `clock_*`, `hpwl_um` lines of DIR/q<q>/rg_prbs7_q<q>_macro.place;
session 10. The session-7 table of the two-register macro, q = 4 with 6 rows and 57,916 um2, is replaced.) Paper:
generator + 8-to-4 MUX 393 x 178 um (69,954 um2). With one row per cluster (the same command with `--q 4
--rows-per-cluster 1`) q = 4 is 4 rows, 826.08 x 75.60 um, leaf -> load up to 293.04 um, HPWL 17,725 um.

## Placed and routed macro (`make macro Q=4`; code in src/macro/macro_layout.{hpp,cpp})

`rulegrid prbs --q 4 --macro --place --route --budgets build/cells` writes build/prbs/q4/rg_prbs7_q4_macro.routed.gds
(one top structure: an SREF per cell, the routing, power and labels; our GDS writer), `.lef` (the macro: CK/CKN/OUT*
pins on Metal4, VDD/VSS on TopMetal1, obstructions), `.route` (the report quoted below); `prbs/merge_macro.py` puts
the cells' GDS under the references (`.merged.gds`) and `prbs/macro_lvs_cdl.py` writes the LVS reference (the cells'
hand CDLs + the macro CDL of `rulegrid prbs --macro`).

How it is built:
- **Routing layers.** The grid router of the cells (src/routing/grid_router.cpp, Boost Graph, negotiated rip-up) runs
  unchanged on a macro-wide grid (0.42 pitch, origin at the macro's corner: 1 column per 0.42 um, 275 rows for q = 4)
  with its Metal1 closed to every net; its Metal2 (vertical) and Metal3 (horizontal) are drawn as Metal4 and Metal5,
  its Via2 as Via4. The kit's deck has the same Mn / Vn rules for Metal2..Metal5 and Via2..Via4
  (sg13g2_tech_default.json), so its DRC-by-construction carries over. The cells use nothing above Metal3.
- **Pin access.** Each Metal2 pin bar gets a Via2 + Via3 stack (moved towards the nearest macro column, staying on the
  bar), a Metal3 and a Metal4 pad (the template keeps Metal3 off the bar); a Metal3 bar (rg_bufo50_1's Z/ZN) gets the
  Via3 alone. A stack that carries more than one cut's 0.4 mA gets a via array over the bar (two lines of cuts, as
  many across the bar as fit: 18 cuts, 7.2 mA, on the terminations' P/N bars).
- **Currents.** A net whose route carries more than one track and one cut (the lane outputs, 6.5 mA from rg_bufo50_1
  into rg_term50_1) is a wide net of the router: 9 tracks, via checkerboards (technology table `wide_route_for`).
  The clock input CK/CKN is placed on the clock termination's pins, so its 6.5 mA never crosses the route.
- **Power** (docs/template.md recipe): TopMetal1 straps 4.40 wide, VDD and VSS alternating, 13.68 apart per net, over
  the whole macro; at every crossing of a strap with a rail of its net a stack Via1..Via4 (11 cuts each, in the 0.44
  power via band the cells keep free on Metal2/Metal3) and TopVia1 (4 cuts). Rails (Metal1) are filled through the
  rows' gaps and reserved slots. Margins: 4 sites left (VB strips), 2 grid rows top and bottom (the straps' TopVia1
  enclosure), 2 sites right.
- **VB per row, per domain.** Each row's VB track (Metal2) is extended to the left margin, where one Metal2 strip per
  bias domain joins the VB tracks of its rows (the domains are runs of whole rows, so the strips never cross another
  domain's track); rg_bias_1 drives its domain's track in its own row.

**Earlier macro (two-register detector, 34 instances, six rows; not today's: the current macro's table follows
under "With the one-AND detector").** Measured (`make macro Q=4` and the checks below, main of 13:45 with every macro
cell built: 34 instances of 8 cells; `taskset -c 0,1`, machine load 18-19 on 8 cores):

| | q = 4 macro |
|---|---|
| outline (um) | 525.60 x 115.08 (floorplan 1,089 sites x 6 rows + margins) |
| area (um2) | 60,486 (paper, q = 8 generator + 8-to-4 MUX: 69,954) |
| nets routed / pin stacks | 60 / 172 (every signal pin of every cell) |
| rulegrid router time (route() alone, 1,251 x 275 grid, 2 layers) | 115.0 s at load 19 (39.0 s at load ~10 with bias/bufo50 reserved) |
| router iterations (negotiated rip-up) | 1 (no conflict left after the first pass) |
| wirelength Metal4 + Metal5 | 12,081 um |
| Via4 (routes) | 316 |
| power | 76 TopMetal1 straps, 266 via stacks |
| kit DRC (all decks, no density, --mp 2; `make macro-drc`) | CLEAN, 0 items, 330 s |
| kit LVS (deep; `make macro-lvs`) | MATCH, 20 s |
| current check (`make macro-em`) | PASS: 60 nets (lanes 6.546 of 7.14 mA on 9 tracks; clock input 6.548 of 7.2 mA on 18-cut stacks), power |
| CI: `make macro-lvs macro-lvs-damage macro-em` (router run included) | 187 s wall, 111 s user |
| CI: the DRC sheet's two macro items (one kit DRC run: a sheet of rg_term50_1's items 205 s, the same + the macro + its damaged copy 244 s, judged PASS) | + 38 s |

The same flow for q = 2 and q = 8 on that earlier macro (`make macro Q=2`, `Q=8`; developer runs, not in CI; load 18):

| q | outline (um) | area (um2) | nets / router time | wirelength | Via4 | pairs beside | em | LVS (deep) | kit DRC |
|---|---|---|---|---|---|---|---|---|---|
| 2 | 569.76 x 115.08 | 65,568 | 52 / 95.3 s | 10,016 um | 253 | 82 % | PASS | MATCH (14 s) | not run |
| 8 | 528.48 x 152.88 | 80,794 | 82 / 308.4 s | 15,909 um | 445 | 77 % | PASS | MATCH (16 s) | CLEAN, 0 items (261 s) |

**With the one-AND detector (session 9, branch startup).** Four more rg_dff_1 are four more clock loads: q = 4 has
16 loads, four leaf buffers, four clusters, so eight rows instead of six (the tables above are the two-register
detector's). Measured here (`nice -n 5`, not pinned, load 4-10 on 8 cores):

| q | rows x sites | outline (um) | area (um2) | nets / router time | wirelength | Via4 | pairs beside | em | LVS (deep) | kit DRC |
|---|---|---|---|---|---|---|---|---|---|---|
| 2 | 8 x 1181 | 569.76 x 152.88 | 87,105 | 62 / 75.4 s | 12,099 um | 300 | 81 % | PASS | not run | not run |
| 4 | 8 x 1181 | 569.76 x 152.88 | 87,105 (+44 %) | 70 / 77.8 s | 13,824 um | 369 | 82 % (8,150 of 9,988 um) | PASS | MATCH (14 s) | CLEAN on the DRC sheet |
| 8 | 10 x 1219 | 588.00 x 190.68 | 112,120 | 96 / 186.0 s | 17,606 um | 548 | 76 % | PASS | not run | not run |

Commands: `make macro Q=4` 82.3 s wall, `make macro Q=2` 80.7 s, `make macro Q=8` 193.0 s (.route lines `outline_um`,
`area_um2`, `nets_routed`, `router_seconds`, `wirelength_um`, `vias_via4`, `pair_wire_beside_um`, `em_verdict`);
`make macro-lvs macro-lvs-damage macro-em` (Q=4) 44.9 s wall: MATCH, both damaged copies caught (FAIL "netlists do
not match"), em PASS (70 nets, power crossings at 93 % of their cuts, worst rail side 1.025 of 1.15 mA, worst strap
5.59 of 66 mA); `nice -n 5 make -j2 drc-sheet` 480 s wall, PASS: block_rg_prbs7_q4_macro clean, its damaged copy
caught (M5.b = 1 and the V1.c1/V2.c1/V3.c1 of the routing-only copy). q = 4 pairs: worst length mismatch 61.3 um
(the lanes' m/mn); clock wire per net (`clock_net_paths`): root ck0_0 81.9 .. 164.2 um, leaf nets 27.3 .. 181.0 um
(ck1_2n). Session 10: `make macro Q=4` run again (as a prerequisite of `taskset -c 2,3 make prbs-macro-xci`) gave
the same q = 4 .route figures (outline 569.760 x 152.880, 70 nets, wirelength 13823.880 um, 369 Via4, pair wire
beside 8149.680 of 9988.440 um, worst mismatch 61.320 um, the same clock_net_paths), router 57.1 s.

q = 8 beside the paper's 393 x 178 um (69,954 um2, generator + 8-to-4 MUX): 15 % larger, with the start-up circuit,
the clock tree, four rg_bufo50_1 with their terminations, two rg_bias_1 and the power straps inside the outline.

Before rg_bias_1 and rg_bufo50_1 landed, `make macro` reserved their slots (PRBS_RESERVE_SITES_<cell>) and left them
out of the layout and the LVS reference; that layout was DRC clean (98-302 s), LVS matched (8-34 s) and passed em.
The macro LEF reads into OpenROAD 26Q2 without a warning (tech LEF + macro LEF: 8 pins, 8,981 obstructions).

Power check (budgets of the cells, fast corner, VDD + 10 %), earlier macro: worst strap crossing at 93 % of its
cuts, worst rail side 1.025 of 1.15 mA, worst strap 4.19 of 66 mA (the one-AND macro: 5.59 of 66 mA, above).

Same-net corners: a route that ends one node diagonally off its own pin pad leaves two pieces of one net facing
corner to corner 0.17 um apart (M4.b, seen once with pair routing); the macro fills such corners with a box reaching
one wire width into both pieces (inside their bounding box, in the space the router kept for the net).

Router time: the Dijkstra search of the grid router now stops once every terminal node it looks for is finished
(their distances and predecessor chains are final then, so the routes are the same): q = 4 macro (earlier, with bias/bufo50 reserved) 56.2 -> 39.0 s, the
routed GDS byte-identical; every cell's `rulegrid cell` output (10 cells with and without budgets, and rg_bufo50_1,
rg_bias_1 of their branches) byte-identical to the old router's.

Checks and their damaged copies (mk/prbs.mk):
- `make macro-lvs` (CI): the kit's LVS, deep, must match. `make macro-lvs-damage` (CI): the reference with one T^q
  feedback tap wrong (u_x0's A pair on another DFF) and the layout with one pin's Via3 cut (u_x0.A) must both fail:
  both FAIL ("Netlists don't match").
- DRC (CI): the merged macro is an item (`block_rg_prbs7_q4_macro`) of the DRC sheet (mk/prbs.mk, `SHEET_EXTRA_ARGS`;
  scripts/checks/drc_sheet.py `--block`), and its damaged copy an item that must show M5.b: the macro's own top
  (routing and power, no cells) with one Metal5 wire copied 0.10 um beside itself (`prbs/damage_macro_gds.py
  --spacing`; as a single run, `make macro-drc-damage`: FAIL with M5.b = 1, plus V1.c1/V2.c1/V3.c1 of the power
  stacks, whose rails and cells are not in that copy; 292 s, taskset -c 0,1, load 18). A sheet of rg_term50_1's three items + the macro + a damaged full macro (one rg_dff_1 moved 10 sites
  into its neighbour) was judged PASS (macro clean; damaged caught with M1.b and 21 other rules) in 1,101 s
  (`taskset -c 0,1`, load 18); a damaged full macro costs as much as the macro itself, and the same copy clipped to
  the moved cell ran longer (532 s, the clip loses the hierarchy), hence the small routing-only damaged item.
  `make macro-drc` / `make macro-drc-damage` are the same checks as single runs. For the kit's npn13G2.bR limit
  (< 4000 emitters per run) the macro item of the earlier (two-register) macro held 276 HBT emitters (sum of Nx x m
  over the LVS reference), its damaged item none.
- `make macro-em` (CI): every em_* line of the .route passes. `make macro-em-damage` (developer, a second routing run):
  every budget x 10 must fail: FAIL (the power crossings).

Differential pairs (**partly met**): the grid router takes an optional companion per net (RouteNet::companion; empty
for every cell net, whose output stays byte-identical): a wire edge one track beside the companion's route costs
half (`--pair-discount 0.5`, the default of `rulegrid prbs --route`), so the complement of each pair runs beside its
true net where it can: on today's q = 4 macro 8,150 of 9,988 um of pair wire (82 %) runs one track beside the
partner (`make macro Q=4`, `pair_wire_beside_um`; on the earlier macro 7,581 of 9,214 um, and 41 % there with the
discount off, `--pair-discount 1`; wirelength +0.9 %, Via4 +32 %). Equal length is **not met**: worst mismatch
61.3 um (the lanes' MUX outputs m/mn; the OUT lanes 45.4 um: the termination's P/N and rg_bufo50_1's Z/ZN bars sit
in different orders). The cells'
complement pins are up to 191 columns apart (rg_dff_1 CK at column 26, CKN at 217; rg_xor2_1 B at 2, BN at 58), so
equal-length pairs need pins side by side first.

Clock balance (**not met**): the tree is balanced in fanout and depth (every load at depth 2), not in wire. Wire from
each driver to its loads along the route (`clock_net_paths` lines of the .route), today's q = 4 macro: root net
ck0_0 81.9 .. 164.2 um, leaf nets 27.3 .. 181.0 um (ck1_2n) (the earlier macro: root 81.9 .. 123.1 um).

OpenROAD side of the side-by-side (`make macro-openroad Q=4` (session 7, rg_bias_1 left out): plain OpenROAD 26Q2 reads the
tech LEF, lib/rulegrid_site.lef, the cells' LEFs and the placed DEF, signal nets on Metal2-Metal5, no power grid):
global_route ran; detailed_route did not finish within 25 min (42 min CPU on 2 threads), still in its set-up after
the last DRT-0033 line (`timeout 1500`, exit 124, log build/prbs/q4/openroad/log.txt). Not investigated further (a
cell pin in these LEFs lists every shape of its net: many shapes per pin for pin access).

## Not done / unmet

- Equal-length differential pairs and a clock tree balanced in wire: not done (above); pairs run beside each other
  for 82 % of their wire.
- The OpenROAD side-by-side and item 4 (the extracted run of the routed macro) were done afterwards by helper macrox:
  docs/prbs-macro-run.md (on the earlier two-register macro, kpex 2.5D CC flat: typ 12.5 GHz clock / 25 Gb/s lanes
  pass the first 32 bits, 13.75 GHz fails; slow 10 GHz passes; worst Vce 1.413 V; 280 mW per lane; OpenROAD: DRC
  clean, LVS no match because its placement abuts two bias domains' VB tracks; on today's one-AND macro: typ 12.5 GHz
  holds every lane bit of 146 clocks, slow 10 GHz too). CI runs a short extracted check, `make prbs-macro-xci` (the
  cells' own extractions + the macro wiring's, first 32 bits per lane at typ 12.5 GHz; on today's macro 129.9 s on
  2 cores with the cells' pex built, session 10; the flat kpex run takes 1205-1900 s): docs/prbs-macro-run.md, with
  its agreement with the flat extraction.
- Targets: lane >= 25 Gb/s at typ: with the two-register detector 25 Gb/s held only the first 32 bits (a false
  start-up flag once per period at 12.5 GHz); with the one-AND detector (session 9) the CI netlist holds every lane
  bit of the 146-clock run at 12.5 GHz (259 of 259 per lane; docs/prbs-macro-run.md), and so does the flat
  extraction (259 of 259, 255 mV): **met at typ** (UNMET row removed). Power per lane < 60 mW: **unmet** (338 mW
  per lane with the one-AND detector, `make prbs-macro-xci` of session 10; the earlier two-register macro: 281 mW).
  FOM (9) of today's macro: 3.87 pJ/bit at 25 Gb/s per lane (the paper: 1.51), printed by `make prbs-macro-xci` and
  `make prbs-macro-spice`.
- The one-AND detector costs four rg_dff_1 (37 mA) and, through the clock tree (16 loads: four leaf clusters), two
  more rows: the q = 4 macro grows from 60,486 to 87,105 um2.
