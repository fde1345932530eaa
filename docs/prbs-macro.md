# The PRBS macro (issue 13): state and measurements

Status (December 2026): item 1 (netlists, start-up, Icarus proof) is done for q = 2, 4, 8; item 2 has its first part
(floorplan and placement, DEF, GDS top with cell references). Routing, the merged GDS, the macro's LEF, DRC/LVS/EM of
the macro, the extracted run and the FFT are **not done** (list at the end). Every number below was printed by the
command named beside it.

## Netlists (`rulegrid prbs --macro`, `make prbs-macro`)

Structure and the counts table (generated): docs/prbs.md, section "The macro". In short, per q: the T^q core, a
start-up (chain of rg_and2_1 over the DFFs' complement rails -> flag rg_dff_1 -> one rg_xor2_1 into one DFF's input),
q/2 rg_mux2_1 (the paper's single 8-to-4 stage: lane j = mux(A = Y[j+q/2], B = Y[j]), lane rate = 2 x clock), an
rg_bufclk_1 tree of fanout <= 4 with every clock load at the same depth, rg_bufo50_1 per lane loaded by rg_term50_1,
rg_term50_1 on the clock input, one rg_bias_1 per 1024 VB-gated tail fingers (counted from the hand CDLs).
Outputs: `build/prbs/q<q>/rg_prbs7_q<q>_macro.v` (cell models), `.cdl` (instances of the hand CDLs), `.lvs.cdl` (the
cells' CDLs + the macro: the LVS reference), `.summary`.

Cell counts beside the paper (its q = 8 chip: "eight XOR gates, eight D-flip-flops, and two clock buffers" for the
generator, Sec. IV-A; the 8-to-4 MUX is "repeated four times", Sec. IV-B4; no start-up circuit described):

| | rulegrid q = 8 | paper q = 8 |
|---|---|---|
| DFF (core + start-up flag) | 8 + 1 | 8 |
| XOR (core + start-up) | 8 + 1 | 8 |
| AND (all-zero detector) | 7 | - |
| 2:1 MUX | 4 | 4 |
| clock buffers | 5 (1 root + 4 leaves, 13 loads, fanout <= 4) | 2 (generator only) |
| max generator fanout (gate inputs, Table I sense) | 3 | 2 |

## Icarus proof (`make prbs-macro-sim`, in TEST_TARGETS)

From the cells' own Verilog models (cells/<cell>/<cell>.v), clock driven into the macro's CK/CKN port (through the
rg_bufclk_1 tree), lanes sampled at the rg_bufo50_1 outputs in both clock halves:

| q | seed run: serial bits equal to prbs/ref_lfsr.v | lanes (each the reference at a shift) | power-up states tried | worst clocks to lock |
|---|---|---|---|---|
| 2 | 510 of 510 (255 clocks) | lane 0: shift 0 | 256 (all, incl. all-zero) | 4 |
| 4 | 1020 of 1020 | lane 0: 3, lane 1: 67 | 256 | 4 |
| 8 | 2040 of 2040 | 0: 68, 1: 100, 2: 5, 3: 37 | 512 | 6 |

"Locked" = the core state is one of the seed run's 127 states and the flag is 0 (from there the lanes are the
seed run's). Damaged copies, each caught with its check named (mk/prbs.mk): every core XOR tap moved (mismatch),
start-up bypassed (`nostart`: FAIL startup only; the all-zero state then stays), detector input on the wrong rail,
lane MUX inputs swapped (lane), one DFF on the inverted clock, inject XOR on the flag's complement; the CDL with
u_d0's D/DN swapped fails `prbs/check_macro_cdl.py` (the CDL against the Verilog, port order from the hand CDLs).
Cost: `taskset -c 0,1 make prbs-macro-sim` 45-54 s wall on the shared machine, 23 s CPU (about 30 Icarus runs).

Models: the zero-delay models of a differential clock pass through (1,1) and X between two states when a chain of
rg_bufclk_1 models drives them; rg_dff_1.v now clocks on the differential edge (0,1) -> (1,0) and rg_mux2_1.v's latch
holds during such a transit (before: every DFF behind the tree went X at the first edge).

Timing note for the extracted run: the detector chain (DFFs - 1 ANDs) plus the flag DFF's setup must fit in one
clock period, or a partly settled chain can inject a false 1; to be checked in item 4.

## Floorplan (`make macro Q=4 PRBS_RESERVE=rg_bias_1=60`)

Method (src/prbs/floorplan.hpp): one cluster per leaf clock buffer (its <= 4 loads; every other cell joins the cell
it feeds or is fed by); two rows per cluster, loads dealt to them in turn and alternately right and left of the leaf
buffer's column; all leaf buffers in one column, the root beside the middle one; rows flipped in pairs (shared rails,
docs/template.md). Widths from the cells' .sym. **rg_bias_1 has no layout yet**: `PRBS_RESERVE=rg_bias_1=60` gives it
an empty 60-site slot, named "reserved" in the report (the build stops without it).

| q | rows | outline (um) | area (um2) | root -> leaf (um) | leaf -> load (um) | HPWL (um, cell centres) |
|---|---|---|---|---|---|---|
| 2 | 6 | 495.36 x 113.40 | 56,174 | 61.9 .. 99.7 | 55.9 .. 120.7 | 9,224 |
| 4 | 6 | 495.36 x 113.40 | 56,174 | 61.9 .. 99.7 | 55.9 .. 120.7 | 10,105 |
| 8 | 8 | 524.16 x 151.20 | 79,253 | 61.9 .. 137.5 | 55.9 .. 120.7 | 13,845 |

Paper: generator + 8-to-4 MUX 393 x 178 um (69,954 um2). Ours for q = 8 is 13 % larger, unrouted, with the bias slot
reserved. With one row per cluster (`--rows-per-cluster 1`) q = 4 is 778.56 x 56.70 um, leaf -> load up to 297.8 um,
HPWL 16,285 um. The root -> leaf distances differ by whole rows (61.9 .. 99.7 um for q = 4): the clock router must
equalise them (not done).

## Not done / unmet

- Macro routing (grid router extended to Metal4/Metal5 between cells, TopMetal power), the merged GDS, the macro LEF,
  DRC/LVS/EM of the macro, the extracted run (32 bits, sweep, FFT), power per lane, FOM, the OpenROAD side-by-side.
- Blockers seen on main at 08:20: `make cell` fails for rg_dff_1, rg_xor2_1, rg_and2_1, rg_mux2_1, rg_bufo50_1 and
  rg_bufclk_1 (current-budget errors in the cell build); rg_bias_1 has no .sym. Without the cells' GDS no merged macro
  can be checked.
- Targets (lane >= 25 Gb/s at typ, < 60 mW per lane): not measured.
