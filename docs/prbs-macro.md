# The PRBS macro (issue 13): state and measurements

Status (December 2026): item 1 (netlists, start-up, Icarus proof) is done for q = 2, 4, 8; item 2 has its first part
(floorplan and placement, DEF, GDS top with cell references, the merged placed layout DRC-clean without rg_bias_1); item 4 has a **schematic** stand-in (the q = 4 macro from
the hand CDLs in ngspice: bits, clock sweep, FFT, Vce, power), which is not the extracted run the issue asks for.
Routing, the merged GDS, the macro's LEF, DRC/LVS/EM of the macro and the extracted run are **not done** (list at the
end). Every number below was printed by the command named beside it.

## Netlists (`rulegrid prbs --macro`, `make prbs-macro`)

Structure and the counts table (generated): docs/prbs.md, section "The macro". In short, per q: the T^q core, a
start-up (rg_and2_1 over the DFFs' complement rails, pipelined: chains of <= 3 ANDs between flip-flops -> flag
rg_dff_1 -> one rg_xor2_1 into one DFF's input),
q/2 rg_mux2_1 (the paper's single 8-to-4 stage: lane j = mux(A = Y[j+q/2], B = Y[j]), lane rate = 2 x clock), an
rg_bufclk_1 tree of fanout <= 4 with every clock load at the same depth, rg_bufo50_1 per lane loaded by rg_term50_1,
rg_term50_1 on the clock input, one rg_bias_1 per 1024 VB-gated tail fingers (counted from the hand CDLs).
Outputs: `build/prbs/q<q>/rg_prbs7_q<q>_macro.v` (cell models), `.cdl` (instances of the hand CDLs), `.lvs.cdl` (the
cells' CDLs + the macro: the LVS reference), `.summary`.

Cell counts beside the paper (its q = 8 chip: "eight XOR gates, eight D-flip-flops, and two clock buffers" for the
generator, Sec. IV-A; the 8-to-4 MUX is "repeated four times", Sec. IV-B4; no start-up circuit described):

| | rulegrid q = 8 | paper q = 8 |
|---|---|---|
| DFF (core + start-up flag + detector registers) | 8 + 1 + 2 | 8 |
| XOR (core + start-up) | 8 + 1 | 8 |
| AND (all-zero detector) | 7 | - |
| 2:1 MUX | 4 | 4 |
| clock buffers | 5 (1 root + 4 leaves, 15 loads, fanout <= 4) | 2 (generator only) |
| max generator fanout (gate inputs, Table I sense) | 3 | 2 |

## Icarus proof (`make prbs-macro-sim`, in TEST_TARGETS)

From the cells' own Verilog models (cells/<cell>/<cell>.v), clock driven into the macro's CK/CKN port (through the
rg_bufclk_1 tree), lanes sampled at the rg_bufo50_1 outputs in both clock halves:

| q | seed run: serial bits equal to prbs/ref_lfsr.v | lanes (each the reference at a shift) | power-up states tried | worst clocks to lock |
|---|---|---|---|---|
| 2 | 510 of 510 (255 clocks) | lane 0: shift 0 | 1024 (all, incl. all-zero) | 7 |
| 4 | 1020 of 1020 | lane 0: 3, lane 1: 67 | 1024 | 7 |
| 8 | 2040 of 2040 | 0: 68, 1: 100, 2: 5, 3: 37 | 2048 | 9 |

Power-up states: every core DFF, the flag and the two detector registers. "Locked" = the core state is one of the
seed run's 127 states and the start-up is quiet (the flag and its input are 0: nothing more can be injected), so from
there the lanes are the seed run's. Damaged copies, each caught with its check named (mk/prbs.mk): every core XOR tap moved (mismatch),
start-up bypassed (`nostart`: FAIL startup only; the all-zero state then stays), detector input on the wrong rail,
lane MUX inputs swapped (lane), one DFF on the inverted clock, inject XOR on the flag's complement; the CDL with
u_d0's D/DN swapped fails `prbs/check_macro_cdl.py` (the CDL against the Verilog, port order from the hand CDLs).
Cost: `taskset -c 0,1 make prbs-macro-sim` 33 s wall, 17 s user on the shared machine (about 30 Icarus runs; a damaged
copy that fails the seed run skips the power-up sweep).

Models: the zero-delay models of a differential clock pass through (1,1) and X between two states when a chain of
rg_bufclk_1 models drives them; rg_dff_1.v now clocks on the differential edge (0,1) -> (1,0) and rg_mux2_1.v's latch
holds during such a transit (before: every DFF behind the tree went X at the first edge).

Timing: each detector chain (<= 3 ANDs) plus a DFF's setup must fit in one clock period, or a partly settled chain
can inject a false 1. The first version (one chain of DFFs - 1 = 6 ANDs) did exactly that in the schematic run at a
30 GHz clock (it passed with the start-up path removed: `prbs/macro_spice.py --macro-cdl` with u_d5 fed by s6
directly); the pipelined detector passes up to 35 GHz (table below).

## Schematic run of the q = 4 macro (`prbs/macro_spice.py`: `make prbs-macro-spice`, `make prbs-macro-sweep`)

ngspice 45 with the kit's corner models, the macro's CDL (rg_prbs7_q4_macro.cdl) over the cells' hand CDLs (every
device, no wiring or layout parasitics), VDD and corners as bench/cdl (build/sizing/budget.csv: 3.05 V typ, x 0.9 at
slow), an ideal differential clock (swing 0.45 V, edges min(10 ps, T/10)) at CK/CKN. No INIT: the run starts from
ngspice's operating point and the start-up circuit brings it to the sequence. Pass = after 16 clocks each lane's next
32 bits equal the reference at one shift, and lane 1's shift minus lane 0's equals the Icarus proof's (64); the
sampling phase is the one with the widest eye. A copy of the CDL with u_x0's A input on another DFF fails
(`make prbs-macro-spice`: both runs in parallel, 114 s wall with `taskset -c 0,1`, including prbs-macro-sim).

| corner | clock (GHz) | lane (Gb/s) | 32 bits x 2 lanes | smallest \|differential\| at the sample (mV) | supply (mA) | power (mW) | worst HBT Vce (V, 218 HBTs) |
|---|---|---|---|---|---|---|---|
| typ | 12.5 | 25 | pass | 292 | 175.3 | 535 | 1.443 |
| typ | 25 | 50 | pass | 256 | 173.5 | 529 | 1.411 |
| typ | 30 | 60 | pass | 175 | 173.6 | 529 | 1.391 |
| typ | 35 | 70 | pass | 88 | 173.7 | 530 | 1.375 |
| typ | 40 | 80 | **fail** (samples within 75 mV of 0: no bits) | 13 | 173.5 | 529 | 1.391 |
| slow | 12.5 | 25 | pass | 329 | 176.9 | 486 | 1.448 |

Cells' hand CDLs as on main at 09:20 (rg_bufo50_1 with four Nx=2 HBTs per side), pipelined start-up:
`make prbs-macro-sweep PRBS_SWEEP_GHZ="12.5 25 30 35 40" PRBS_SLOW_GHZ="12.5"`. A sample within 25 % of the 0.3 V
lane swing of 0 (bench/cdl's X_FRACTION) is no bit. Highest passing clock at typ: 35 GHz (70 Gb/s per lane); 40 GHz
fails. With the first start-up (one chain of 6 ANDs) and the cells of 08:40 the macro failed at 30 GHz with valid
levels and a wrong sequence (false injections, see above). These are schematic figures: an upper bound. The placed
macro's nets are 10 mm of wire (HPWL below), so the extracted rate will be far lower; the 25 Gb/s target is only met
when the extracted run (item 4) says so.
Worst Vce 1.448 V (slow) is below the 1.6 V target of the model's vce_max and above the kit's 1.4 V BVCEO minimum.

Spectrum (`make prbs-macro-fft`, typ, 12.5 GHz clock, lane 0, 2 x 127 bits after the warm-up): lines 196.85 MHz apart
(R/127 = 196.85 MHz), all 62 below R/2 within 40 dB of the largest, the bins halfway between them 42.9 dB lower
(median; they exist because a lane's even and odd bits take different paths through rg_mux2_1). Plot:
docs/prbs-macro-fft.png. The check fails when the window is off (told a 12.4 GHz clock: halfway bins 0.3 dB lower).

Power (typ, schematic, whole macro incl. two rg_bufo50_1 at 12 mA each and two rg_bias_1): 535 mW, i.e. 268 mW
per lane against the paper's 60 mW (target < 60 mW: **unmet**). FOM (9) = P / (log2(length) x bit rate), with
log2 = 7 as the paper's Table VI (243 mW, 23 Gb/s -> 1.51 pJ/bit): 535 mW / (7 x 25 Gb/s) = 3.06 pJ/bit at 25 Gb/s
per lane.

## Floorplan (`make macro Q=4`) and the placed layout (`make macro-drc Q=4 PRBS_MISSING=rg_bias_1`)

Method (src/prbs/floorplan.hpp): one cluster per leaf clock buffer (its <= 4 loads; every other cell joins the cell
it feeds or is fed by); two rows per cluster, loads dealt to them in turn and alternately right and left of the leaf
buffer's column; all leaf buffers in one column, the root beside the middle one; rows flipped in pairs (shared rails,
docs/template.md). A bias domain (one rg_bias_1) is a run of whole clusters, so no row's VB track joins two domains;
the bias cell sits in its domain's middle cluster. Widths from the cells' .sym (all present on main at 09:45; a
cell without one can be given an empty slot with PRBS_RESERVE='cell=sites', named "reserved" in the report).

| q | rows | outline (um) | area (um2) | root -> leaf (um) | leaf -> load (um) | HPWL (um, cell centres) |
|---|---|---|---|---|---|---|
| 2 | 6 | 547.20 x 113.40 | 62,052 | 73.4 .. 111.2 | 54.9 .. 139.2 | 9,386 |
| 4 | 6 | 510.72 x 113.40 | 57,916 | 73.4 .. 111.2 | 54.9 .. 139.2 | 10,783 |
| 8 | 8 | 505.92 x 151.20 | 76,495 | 73.4 .. 149.0 | 53.0 .. 139.2 | 14,592 |

Paper: generator + 8-to-4 MUX 393 x 178 um (69,954 um2). Ours for q = 8 is 9 % larger, unrouted (cells and CDLs as
on main at 09:45, pipelined start-up; q = 4 needs two rg_bias_1: 1168 tail fingers). With one row per cluster
(`--rows-per-cluster 1`) q = 4 is 798.72 x 56.70 um, leaf -> load up to 323.5 um, HPWL 16,745 um. The root -> leaf
distances differ by whole rows (73.4 .. 111.2 um for q = 4): the clock router must equalise them (not done).

Placed layout: `prbs/merge_macro.py` puts every cell's GDS (build/cells/<cell>/<cell>.gds, built by mk/cells.mk)
under the top GDS's references. On main at 09:45 every macro cell builds except rg_bias_1 (current budget not
met), so its two instances are left out (printed as MISSING). The kit's DRC (scripts/checks/drc.py, all decks,
--mp 2) on that merged, unrouted q = 4 layout: **clean, 0 items, 225 s** on 2 cores (shared machine).
Damaged copy (`make macro-drc-damage Q=4 PRBS_MISSING=rg_bias_1`: one rg_dff_1 moved 10 sites into its left
neighbour): FAIL, 54 violations (Act.c, Cnt.b, Cnt.d, Cnt.j, Gat.b, Gat.f, M1.b, M1.e), 207 s. One site of overlap
is not a DRC error (the cells keep their edges clear), so the damage is 10 sites.

OpenROAD side of the side-by-side (`make macro-openroad Q=4 PRBS_MISSING=rg_bias_1`: plain OpenROAD 26Q2 reads the
tech LEF, lib/rulegrid_site.lef, the cells' LEFs and the placed DEF, signal nets on Metal2-Metal5, no power grid):
global_route ran; detailed_route did not finish within 25 min (42 min CPU on 2 threads), still in its set-up after
the last DRT-0033 line (`timeout 1500`, exit 124, log build/prbs/q4/openroad/log.txt). Not investigated further (a
cell pin in these LEFs lists every shape of its net: many shapes per pin for pin access).

## Not done / unmet

- Macro routing (grid router extended to Metal4/Metal5 between cells, TopMetal power), the merged GDS, the macro LEF,
  DRC/LVS/EM of the macro, the extracted run (32 bits, sweep, FFT on the extracted macro), the OpenROAD side-by-side.
  Plan for the router: Metal4/Metal5 obey the same Mn/Vn rules as Metal2/Metal3 in the kit's deck, so the grid
  router can route the macro on its Metal2/Metal3 layers and the drawing be moved up to Metal4/Metal5; each pin gets a
  Via2 / Metal3 stub / Via3 stack from its Metal2 bar to the nearest macro column (checked against the cell's Metal3 in
  its LEF), gaps in the rows get rail and VB-track fill.
- Blocker: rg_bias_1 does not build on main at 09:45 (its current budget), so the merged layout lacks it.
- Targets: lane >= 25 Gb/s at typ: met in the schematic run only (not a layout result); power per lane < 60 mW:
  **unmet** (268 mW per lane, schematic).
