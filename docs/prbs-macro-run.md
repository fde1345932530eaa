# The q = 4 PRBS macro: extracted run and the OpenROAD side-by-side (issue 13 items 4 and 5)

Code: bench/prbsx/ (label_nets.py, xrun.py, cdl2v.py, openroad.tcl, openroad.sh), mk/prbsx.mk. Results committed in
bench/prbsx/results/ (short text/JSON; no waveforms). Every number below was printed by the command named beside it,
on this machine (8 cores shared by 8 helpers, load 17-19: wall times are long).

## How the macro is extracted, and why this way

**klayout-pex 2.5D, mode CC, on the whole merged macro, flattened** (`make prbsx-pex`):

1. `bench/prbsx/label_nets.py` writes a copy of `build/prbs/q4/rg_prbs7_q4_macro.merged.gds` (the output of
   `make macro Q=4`) with one pin text (datatype 25) per net of the macro CDL, placed on one of the net's cell pins
   (DEF placement + cell LEF; the script stops if the point is not on drawn metal of that layer). The routed top only
   carries its port texts, so without this the nets between cells come out as `$N` and nothing can be read back by
   name (the lane outputs, VB0/VB1, the MUX outputs).
2. It writes the top **flattened** (`--flatten`). On the hierarchical layout kpex measured the capacitances on the
   flattened geometry but wrote them into the top `.SUBCKT` by flat net ids (`$N`) of nets that live inside the
   cells' subcircuits: 600 of 1462 capacitors (1683 of 4969 fF) hung on nodes that connect to nothing. On the flat
   layout every capacitor lands on a device node (checked: xrun.py fails on a node it cannot name, and the Vce of
   every HBT of the netlist is read back by its node names).
3. kpex (build/venv, `--2.5D --mode CC --threads 2`) against the macro's LVS reference. kpex's own LVS says "don't
   match" (its runset does not merge multi-finger nMOS, docs/extraction.md); the project's gate is `make macro-lvs`
   (MATCH). The netlist keeps the cells' own pin texts: a net comes out as e.g. `A|AN|B|Q|s0`; xrun.py names it by
   the one macro net in it (two macro names on one net, or one name on two nets, stops it: a short / an open).

Why not per-cell extraction plus extracted macro wiring: the per-cell netlists (make pex) miss the coupling between
the macro's Metal4/Metal5 routes and the cells' Metal1-Metal3 below them, and joining the two extractions would
count the pin metal twice. RC mode is not available (kpex stops on npn13G2 cells, kit-notes), so there is **no wire
resistance** in either way: long Metal4/Metal5 routes (12 mm of wire) are capacitance only. This is the main
limit of these figures.

Cost: kpex on the flat q = 4 macro **1466 s wall, 1308 s user, 4.3 GB** (`/usr/bin/time` around the kpex call;
the hierarchical run took 983 s). That is over the 4-minute budget of a CI check, so the extracted check is a
developer command only (no CI target; the brief's condition was < 4 min on 2 cores).

## Simulation (`bench/prbsx/xrun.py`)

ngspice 45, the kit's corner libraries, VDD from build/sizing/budget.csv (3.05 V typ, x 0.9 slow), an ideal
differential clock at CK/CKN (swing 0.45 V, edges min(10 ps, T/10)), no INIT (the start-up brings the macro to the
sequence), as `prbs/macro_spice.py` does for the schematic. Pass = after 16 clocks each lane's next 32 bits equal the
reference LFSR (macro_spice.reference(), = prbs/ref_lfsr.v) at one shift, lane 1 - lane 0 = the Icarus proof's shift
difference, and every HBT's Vce stays below vce_limit (1.6 V). Also printed: how long each lane stays on the sequence
past the 32 bits (to the end of the run), supply current (averaged after the warm-up), power per lane = total / 2.
Damaged copy: `--damage-tap` moves u_x0's A input pair from s3/sn3 to s4/sn4 **in the extracted netlist** (the
devices of u_x0 found as the group joined by its own unnamed nets that touches s3, s6 and x0): it must FAIL.

### Results on the full layout (every cell laid out: main 14:45, `make macro Q=4` 525.60 x 115.08 um, 60 nets)

`make prbsx-pex` (kpex: 3609 capacitors, 210 HBTs, **1900 s**), then
`make prbs-macro-xsweep PRBSX_JOBS=2 PRBSX_TYP_GHZ="12.5 15" PRBSX_SLOW_GHZ=10` (bench/prbsx/results/sweep.txt and
sweep.json; each run of 34 clocks took 8-10 min of one core on the loaded machine), and two runs by hand
(`python3 bench/prbsx/xrun.py --pex build/prbsx/q4/rg_prbs7_q4_macro.xpex.spice --corner C --clock-ghz F --clocks 34`,
results/extra.txt):

| corner | clock (GHz) | lane (Gb/s) | 32 bits x 2 lanes | smallest \|diff\| at the sample (mV) | supply (mA) | power (mW) | per lane (mW) | worst HBT Vce (V, 210 HBTs) |
|---|---|---|---|---|---|---|---|---|
| typ | 12.5 | 25 | **PASS** (shifts 44 / 108) | 256 | 183.6 | 560 | **280** | 1.391 |
| typ | 13.75 | 27.5 | **FAIL** (no shift fits) | 70 | 183.5 | 560 | 280 | 1.390 |
| typ | 15 | 30 | **FAIL** (no shift fits, 55 mV eye) | 55 | 183.5 | 560 | 280 | 1.394 |
| slow | 10 | 20 | **PASS** | 290 | 185.3 | 509 | 254 | 1.413 |
| slow | 12.5 | 25 | **FAIL** (no shift fits) | 202 | 184.9 | 508 | 254 | 1.391 |
| typ, damaged tap (u_x0 A on s4) | 12.5 | 25 | **FAIL** (caught) | 234 | 183.5 | 560 | 280 | 1.387 |

- Highest passing clock at typ, extracted: **12.5 GHz (25 Gb/s lanes)**; 13.75 GHz fails. At slow: 10 GHz (20 Gb/s)
  passes, 12.5 GHz fails (schematic: 35 GHz; the wiring capacitance costs more
  than half the rate). The 25 Gb/s lane target is met in the 32-bit sense at 12.5 GHz. **But** the longer run on
  the first layout (below) slipped after ~187 lane bits at the same clock: a 32-bit check does not prove a stable
  sequence, and the full layout has not had the long run (146 clocks: ~40 min of one core here) - so the lane rate
  stays an UNMET row until a long run holds.
- Worst HBT Vce 1.413 V (slow), below the model's 1.6 V vce_max at every corner run; above the kit's 1.4 V BVCEO
  minimum, as in the schematic run.
- Power: 560 mW for the whole macro (every cell extracted: 2 x rg_bufo50_1, 2 x rg_bias_1, the 50-ohm terminations),
  **280 mW per lane** at typ against the paper's 60 mW: unmet. FOM (9) as the paper (log2 = 7): 560 mW / (7 x 25
  Gb/s) = 3.2 pJ/bit.
- The extracted macro draws 183.6 mA against 175.3 mA in the schematic run (macro_spice.py, same corner, cells of
  09:20): the cells changed since (rg_bias_1, rg_bufo50_1 built), so the difference is not a parasitic effect.
- No FFT on the full layout (time); the one on the first layout is below.

### The first layout (rg_bias_1 and rg_bufo50_1 reserved), bench/prbsx/results/reserved-layout.txt

Before rg_bias_1 and rg_bufo50_1 had layouts (branch macro at 185d582: 518.40 x 115.08 um, 52 nets), the same flow
ran with those two cells from their hand CDLs on the labelled nets (`xrun.py --schematic rg_bias_1 rg_bufo50_1`; the
extracted part and the schematic cells on separate supplies). kpex: 3424 capacitors, 194 HBTs, 1466 s.

| corner | clock (GHz) | lane (Gb/s) | 32 bits x 2 lanes | on the sequence past the 32 bits | smallest \|diff\| (mV) | power (mW): extracted + schematic | per lane (mW) | worst Vce (V, 210 HBTs) |
|---|---|---|---|---|---|---|---|---|
| typ | 10 | 20 | PASS | (run ends at 32) | 290 | 483 + 49 | 266 | 1.401 |
| typ | 12.5 | 25 | pass (bits) | **no: both lanes slip at lane bit 187/190 of 259** | 286 | 482 + 49 | 266 | not read (first version) |
| typ | 15 | 30 | **FAIL** (no shift fits) | - | 145 | 481 + 49 | 265 | not read |
| slow | 10 | 20 | PASS | (run ends at 32) | 322 | 441 + 42 | 242 | 1.411 |
| typ, damaged tap | 10 | 20 | **FAIL** (caught) | - | 291 | 483 + 49 | 266 | 1.397 |

FFT of lane 0 of the typ 12.5 GHz run (146 clocks, 2 x 127 lane bits after the warm-up; `prbs/macro_fft.py`, PNG
build/prbsx/q4old/fft.png, not committed): lines **196.85 MHz apart = R/127** (R = 25 Gb/s; all 62 below R/2 within
40 dB of the largest), but the bins halfway between the lines only 4.5 dB lower (median; the schematic run: 42.9 dB):
macro_fft.py's check FAILS, because the window is not two repeats of one 127-bit period: the state slipped at lane bit
~187 (found by xrun.py's continuation count, which was added for this). The 32-bit check alone would not have seen
it. Cause not found yet (a false start-up injection or a missed DFF bit; the run saves the lanes only).

## The same netlist through OpenROAD (`make prbs-macro-openroad`), beside rulegrid's router

bench/prbsx/openroad.sh + openroad.tcl, as block/block.tcl builds rg_block: plain OpenROAD 26Q2 with ORFS's
ihp-sg13g2 tech LEF and make_tracks.tcl where they lie, lib/rulegrid_site.lef and the cells' LEFs; the netlist is the
macro CDL as Verilog (bench/prbsx/cdl2v.py, VDD/VSS by global connect); 6 rows of the CML site (as rulegrid's
floorplan), core width from the cells at 60 % row fill (block's CML_ROW_FILL), pins on Metal2/Metal3,
global_placement (density 0.6, one thread) + detailed_placement, pdngen (Metal1 followpins, TopMetal1 straps 2.2 um
every 40.32 um), global_route, detailed_route on Metal2-Metal5 **bounded by -droute_end_iter 3** and the whole run by
`timeout 2700`; then block/merge.py, the kit DRC (scripts/checks/drc.py: all decks, no density, --mp 2) and LVS
(deep) against a reference from the routed Verilog (block/v2cdl.py). It ran on the netlist of the first layout
(rg_bias_1 / rg_bufo50_1 left out: no LEF then), so the rulegrid column is that layout's too. Results:
bench/prbsx/results/openroad.txt.

| | rulegrid (`make macro Q=4`, .route) | OpenROAD 26Q2 (`make prbs-macro-openroad`) |
|---|---|---|
| cells | 30 (bias, bufo50 reserved slots) | 30 |
| placement | rulegrid floorplan (clusters per leaf clock buffer), < 1 s | global + detailed placement 0.2 s |
| area | outline 518.40 x 115.08 um = 59,657 um2 (power straps included) | core 532.80 x 113.40 um = 60,419 um2 (die with block's margins 552.96 x 151.20) |
| signal routing layers | Metal4/Metal5 (+ Via2/Via3 pin stacks from the cells' Metal2 pins) | Metal2-Metal5 |
| wirelength | 10,655 um | 10,827 um (Metal2 443, Metal3 6,761, Metal4 3,284, Metal5 339) |
| vias | 237 Via4 + 164 pin stacks (Via2 + Via3 each) | 446 |
| router time | 53.9 s (router_seconds; load ~18) | global_route 0.17 s; detailed_route 720 s = **pin access 706 s** (11:46 wall, 20:00 CPU on 2 threads) + 4 iterations (66, 13, 10, 0 violations) ~14 s |
| power | TopMetal1 straps + via stacks to the rails (75 straps) | Metal1 followpins + TopMetal1 straps |
| kit DRC | CLEAN on the full layout (branch macro a0c8aaa: 330 s; this layout: on the CI DRC sheet) | **CLEAN**, 0 items, 156 s |
| kit LVS (deep) | **MATCH** (`make macro-lvs`, 13 s) | **no match**: with VB1 renamed VB0 in the reference it matches (14 s) |

The OpenROAD layout shorts the two bias domains: every CML cell's VB track runs along the row at the same height and
abuts from cell to cell (as the rails do), and the placer mixes VB0 and VB1 cells in one row. rulegrid's floorplan
keeps each bias domain to whole rows for exactly this reason (src/prbs/floorplan.hpp); OpenROAD knows nothing of it
(the VB pin is a plain LEF pin, the track an OBS), and neither its DRC nor the kit DRC sees a short; only LVS does.
Fixing it on the OpenROAD side needs region constraints per bias domain (not tried).

Pin access is where OpenROAD spends its time on these cells (each pin lists every shape of its net in the LEF). The
earlier attempt (`make macro-openroad`, rulegrid's DEF placement, no bound) had not left pin access after 25 min;
this run (OpenROAD's own placement, 28 unique instance patterns) finished in 12 min. `make block` on main spends most
of its 1150 s there too.

### The full netlist, on the re-sized cells (every cell laid out)

`make prbs-macro-openroad` again on the full q = 4 netlist (34 cells: 10 rg_dff_1, 5 rg_xor2_1, 6 rg_and2_1,
2 rg_mux2_1, 4 rg_bufclk_1, 2 rg_bufo50_1, 3 rg_term50_1, 2 rg_bias_1), same recipe; bench/prbsx/results/openroad.txt.
468 s wall for the whole target on 2 cores (taskset -c 4,5, machine shared with other jobs).

| | rulegrid (`make macro Q=4`, build/prbs/q4/rg_prbs7_q4_macro.route) | OpenROAD 26Q2 (`make prbs-macro-openroad`) |
|---|---|---|
| area | outline 525.60 x 115.08 um = 60,486 um2 (power straps included) | core 648.48 x 113.40 um = 73,538 um2 (60 % row fill; die 668.64 x 151.20) |
| signal routing | Metal4/Metal5 + 172 pin stacks (Via2 + Via3) from the cells' Metal2 pins | Metal2-Metal5 |
| wirelength | 12,081 um (60 nets) | 13,071 um (Metal2 598, Metal3 8,539, Metal4 2,984, Metal5 950) |
| vias | 316 Via4 + 172 pin stacks | 507 |
| router time | 57.6 s (router_seconds, one iteration) | global_route 0.14 s, detailed_route 347 s of which pin access 337 s; 3 iterations (104, 17, 14 violations, then 0) |
| kit DRC | clean (CI's DRC sheet) | clean, 96 s |
| kit LVS (deep) | match (`make macro-lvs`) | **no match**: the two bias domains shorted (VB tracks abut in shared rows); with every VB net joined in the reference it matches |

The OpenROAD layout needs 22 % more area at the same row fill and shorts VB0/VB1 as before: a block designer placing
CML cells with a general placer has to add region constraints per bias domain (not tried here). No extracted run of
the OpenROAD layout.
