# The q = 4 PRBS macro: extracted run and the OpenROAD side-by-side (issue 13 items 4 and 5)

Code: bench/prbsx/ (label_nets.py, xrun.py, wiring_gds.py, cellwire.py, netcap.py, cdl2v.py, openroad.tcl, openroad.sh), mk/prbsx.mk. Results committed in
bench/prbsx/results/ (short text/JSON; no waveforms). Every number below was printed by the command named beside it,
on this machine (8 cores shared by 8 helpers, load 17-19: wall times are long).

## Power and FOM (9) of the current macro (session 10, issue 21)

`make prbs-macro-xci` (in CI) prints them in its PRBS-MACRO-XRUN line; xrun.py and the schematic run share one
definition (prbs/macro_spice.py `fom9()`: eq. (9) of the paper, FOM = Power / (log2(Length) x bitrate), log2 = 7 as
its Table VI, Power the whole macro's, bitrate one lane's = 2 x the clock; stated on a PASS only). On the one-AND
macro, typ, 12.5 GHz clock (25 Gb/s per lane), `taskset -c 2,3 make prbs-macro-xci`:

| | verdict | smallest \|diff\| (mV) | supply (mA) | power (mW) | per lane (mW) | FOM (9) | worst Vce (V, 252 HBTs) | wall on 2 cores |
|---|---|---|---|---|---|---|---|---|
| `taskset -c 2,3 make prbs-macro-xci` (cells' pex and the macro built, build/prbsx/q4/xci removed) | **PASS**; the damaged copy (u_x0 A on s4) FAIL, caught | 283 | 221.8 | 676 | 338 | 676.5 mW / (7 x 25 Gb/s) = **3.87 pJ/bit** | 1.416 | 129.9 s (wiring kpex 24 s, both runs 50 s) |
| the same, first run: the macro routed and the eight cells' pex built in it (venv present) | PASS, caught | 283 | 221.8 | 677 (before the keeper fix below; extracted part 676) | 338 | 3.87 | 1.416 | 274.0 s |

(bench/prbsx/results/xci-one-and.txt.) The schematic run of the same macro (`make prbs-macro-spice`) gives 222.0 mA,
677 mW, 339 mW per lane, 3.87 pJ/bit (docs/prbs-macro.md). Both against the paper's 60 mW per lane (**unmet**,
UNMET.md) and 1.51 pJ/bit. xrun.py now leaves the 1 Mohm keeper of the (here empty) schematic-cell supply out of the
power; before, the first of these runs printed 677 mW for the same current. The wiring extraction of this layout:
2137 capacitors; cellwire: 39 instances, 3290 devices, cells 3327 capacitors (3831 fF), wiring 2137 (3471 fF); merged
2902 nMOS fingers -> 382 devices.

## The one-AND start-up detector (session 9, branch startup): extracted at 12.5 GHz

The false start-up flag diagnosed below (a 3-AND detector chain that does not settle within the 80 ps clock) is
fixed in the generator: `rulegrid prbs --macro` now builds the all-zero detector with one rg_and2_1 between two
flip-flops and the same number of registers on every partial (docs/prbs-macro.md, "Start-up detector"; q = 4:
rg_dff_1 10 -> 14, rg_and2_1 6, clock loads 12 -> 16, eight rows, 569.76 x 152.88 um). Measured on that layout with
the CI method (cells' own kpex CC + the wiring's kpex CC, `--merge-parallel`), `nice -n 5`, not pinned, load 4-10:

| command | verdict | lane bits judged | shifts | smallest \|diff\| (mV) | supply (mA) | power per lane (mW) | worst Vce (V, 252 HBTs) | wall |
|---|---|---|---|---|---|---|---|---|
| `make prbs-macro-xci` | **PASS**, damaged copy caught | 32 x 2 | 28 / 92 | 283 | 221.8 | 338 | 1.416 | 161.6 s (runs 88 s) |
| `PRBSX_CI_CLOCKS=146 PRBSX_CI_BITS=254 make prbs-macro-xci` | **PASS**: 259 of 259 lane bits on the sequence in both lanes; damaged copy caught | 254 x 2 (all 259 per lane after the warm-up) | 28 / 92 | 277 | 222.2 | 339 | 1.417 | 334.3 s (runs 260 s, ngspice 248 s) |
| flat: `make prbsx-pex` (4312 capacitors, 252 HBTs, kpex 1271 s; 1272.2 s wall, 5.5 GB), then `xrun.py --pex build/prbsx/q4/rg_prbs7_q4_macro.xpex.spice --clocks 146 --bits 254 --merge-parallel --optran --probe zf:zfn` | **PASS**, 259 of 259 per lane; zf positive in no clock cycle | 254 x 2 | 27 / 91 | 255 | 222.1 | 339 | 1.411 | 213.2 s (ngspice 208 s) |
| `xrun.py ... --clocks 146 --bits 254 --optran --probe zf:zfn` (the CI netlist by hand, before the make target) | PASS, 259 of 259 per lane; the start-up flag zf positive in **no** clock cycle | 254 x 2 | 28 / 92 | 277 | 222.2 | 339 | 1.417 | 265.6 s |

So at 12.5 GHz (25 Gb/s per lane, typ) the one-AND detector never fires on the sequence and both lanes hold it over
the whole run (1.1 periods of 127 after the warm-up per lane; the two-register macro slipped once per period at a
fixed state, lane bit 55-235 depending on where the run started). Shift difference 64 = the Icarus proof's. Results:
bench/prbsx/results/xci-one-and.txt and flat-one-and.txt. The flat extraction (the reference) agrees: PASS over
every lane bit, the flag never fires; its eye is 255 mV against the CI netlist's 277 mV (the CI netlist 8.6 %
optimistic, as measured before: it misses the wiring's coupling to the cells' metal).

FFT on this layout (`make prbs-macro-xfft`: flat netlist, typ 12.5 GHz, 146 clocks, `--optran`, 1029 s wall on 2
cores; bench/prbsx/results/fft.txt, PNG build/prbsx/q4/fft.png not committed): **PASS**, lane 0 at 25 Gb/s: lines
196.85 MHz apart (= R/127), all 62 below R/2 within 40 dB of the largest, the bins halfway between them 31.9 dB lower
(median; the two-register layout's run: 6.6 dB, the schematic run 42.9 dB). The run's 32-bit check: PASS, 268 mV.

Slow corner (mos_ss/hbt_wcs/res_wcs, 85 C, VDD - 10 %), the same flat netlist, 146 clocks, every lane bit judged
(`python3 bench/prbsx/xrun.py --pex build/prbsx/q4/rg_prbs7_q4_macro.xpex.spice --q 4 --corner slow --clock-ghz G
--clocks 146 --bits 254 --merge-parallel --optran`; bench/prbsx/results/slow-one-and.txt): **10 GHz (20 Gb/s per
lane) PASS**, 259 of 259 per lane, smallest |diff| 302 mV, 224.6 mA (308 mW per lane), worst Vce 1.435 V;
12.5 GHz FAIL (72 mV). The slow figure stated for the macro: 20 Gb/s per lane at a 10 GHz clock.

Operating point: ngspice 45's default op sequence (first iteration, gmin stepping, source stepping, then its
transient op at 100 ns steps) ends in NaN on the new netlist ("Transient op failed, timestep too small", at an HBT of
u_x0; first 146-clock run of `xrun.py`, and `op` alone, 319 s). The schematic run `prbs/macro_spice.py --q 4
--clock-ghz 12.5` failed the same way (session 9) for the new netlist and for the two-register one (`--macro-cdl` of
the swing tool's netlist; 24 / 30 s), while the prbsx helper's extracted two-register run had converged by dynamic gmin
stepping (its ngspice.log). The op is taken from ngspice's transient op alone (`optran 0 0 0 10p 10n 0`: a 10 ns
pseudo-transient at 10 ps steps, sources at their t = 0 values): VB0/VB1 0.730 V, 223.5 mA, s0/sn0 2.579/3.047 V; the
run then starts from that DC point, as before. Session 10 (issue 21): that definition lives once in
prbs/macro_spice.py (`OP_LINES`, `add_op_args`) and is the default of both the schematic run and xrun.py (`--optran`
still accepted; `--default-op` for ngspice's own sequence), so `make prbs-macro-spice` / `prbs-macro-sweep` /
`prbs-macro-fft` run on this macro again (docs/prbs-macro.md, "Schematic run"). Tried and not used: a
power-up start (`tran ... uic`, every node at 0 V): the supply step at t = 0 drives an rg_mux2_1 HBT to Vce 2.97 V
(the Vce check fails) and the bias takes longer than the 16 warm-up clocks to come up (lane bit 6 undecided, FAIL);
in that 146-clock run both lanes were on the sequence from lane bit 7 to 254, shifts 19 / 83 (difference 64, the
Icarus proof's).
The wiring extraction of the new layout: 2137 capacitors, 41 s (`make prbs-macro-xci`'s kpex step); cellwire: 39
instances, 3290 devices, cells 3327 capacitors (3831 fF), wiring 2137 (3471 fF). The supply current is 37 mA higher
than the two-register macro's 184.8 mA: four more rg_dff_1 (8.88 mA each, README figure table).

## Short extracted check in CI (`make prbs-macro-xci`, issue 13: "the first 32 bits at typ within the CI budget")

**Method: per-cell extraction plus the extracted macro wiring.** The flat kpex run of the whole macro (below) takes
1205-1900 s; the cells' own extracted netlists already exist in CI (`make pex CELL=x`, built for every characterized
cell by `char-ci-x`), and what the macro adds to them is its wiring. So:

1. `bench/prbsx/wiring_gds.py`: the routed top (`rg_prbs7_q4_macro.routed.gds`) with its cell references removed:
   Metal4/Metal5 routes, pin via stacks, TopMetal1 straps with their via stacks, rail and VB fill. Every connected
   piece gets a pin text naming its net; which net is found by connectivity (Metal1..TopMetal1) of the flattened
   merged layout, whose nets are named from one cell pin per macro net (label_nets.py's DEF + LEF placement) and the
   port texts. A piece on no named net, two names on one merged net, a pin on no metal stop it. q = 4, two-register
   layout (earlier macro): 99 pieces, 64 nets (VDD 19 and VSS 18 pieces: the rail fill of the row gaps, joined only
   through the cells); the current macro: "Power and FOM (9)" above.
2. kpex 2.5D CC on that GDS (no HBT in it, no schematic): 1798 capacitors, 2678 fF on the two-register layout.
3. `bench/prbsx/cellwire.py`: one flat `.SUBCKT` in the form of the flat extraction: each instance of the macro CDL
   as its cell's build/cells/x/x.pex.spice (pins matched by name, internal nodes `<inst>__<node>`), plus the wiring's
   capacitors on the macro nets (kpex's `NAME$k` pieces joined to NAME, `sub!` to VSS). It stops if a wiring net is
   no macro net, or if a macro net has no wiring capacitance (a piece lost).
4. `bench/prbsx/xrun.py` on it exactly as on the flat netlist (typ, 12.5 GHz clock, 34 clocks, 32 bits per lane after
   16 clocks on **both lanes of one run** (64 lane bits), the Icarus shift difference, every HBT's Vce), with
   `--merge-parallel` (below). Beside it the damaged copy (`--damage-tap`: u_x0's A input on s4/sn4) must FAIL.

Why this way: kpex on the wiring alone takes 28-44 s instead of 1205-1900 s, and the cells' netlists are shared with
the characterizer. The check stays CC like the flat one. RC mode does run on the wiring alone (it has no HBT):
`kpex extract --2.5D --mode RC` on build/prbsx/q4/xci/wiring.gds, 184 s wall, 27,510 resistors and 31,991
capacitors; not used yet: it needs each pin stack's node of the resistor network joined to its cell pin (not done),
and it would be the first figure with wire resistance (the flat run has none) - a next step, not a CI item at 184 s. What it misses (measured below): the coupling of the macro wiring to the cells' Metal1-Metal3 under it
and between neighbouring cells; there the wiring sees only the substrate.

**`--merge-parallel`** (xrun.py, used by the CI check): kpex writes every finger of a multi-finger nMOS as a device
(2344 sg13_lv_nmos). Fingers with the same gate, bulk, parameters and diffusion nodes (drain/source either way round
with their own areas) become one device with `m` = their count (the kit's subcircuit passes m to PSP's mult: k
identical devices in parallel); parallel capacitors are summed. On the two-register layout (earlier macro): 2344 ->
316 nMOS; ngspice on the flat netlist, typ 12.5 GHz, 34 clocks: 87 s instead of 405 s, both PASS, supply 184.6 / 184.5 mA, worst Vce 1.413 / 1.413 V. The two
runs start on different shifts (45 vs 92: the operating point ngspice finds is not the same state), so their 32-bit
windows hold different bits and their eyes differ (265 / 239 mV); the sequence state at which they later slip is the
same (below).

**Cost on the two-register layout** (earlier macro; the current one's: "Power and FOM (9)" above) (`taskset -c 0,1 nice -n 5 make prbs-macro-xci`, the cells' pex built, its own products removed; cores 0,1
shared with other jobs' ngspice/klayout/cc1plus): **161 s wall**, 156 s user: prbs-macro-sim (a prerequisite; in CI
anyway), wiring_gds 2 s, kpex on the wiring 33 s, cellwire 1 s, good + damaged run in parallel 106 s (ngspice 86 /
105 s). A first measurement the same way gave 172 s; without `--merge-parallel` (then 25 clocks, 8 of warm-up) it
took 550 s (ngspice 471 / 382 s), over the budget. In TEST_TARGETS. The cells' pex, if not built yet: 150 s for the
eight cells one after another (`make pex CELL=x`, not pinned, load ~10; rg_dff_1 39 s the longest).
Output on that earlier (two-register) layout (bench/prbsx/results/xci.txt): PASS, smallest |diff| 282 mV, 184.8 mA,
worst Vce 1.421 V (210 HBTs); the damaged copy FAIL (no shift fits), caught.

### Agreement with the flat extraction (earlier macro: the two-register detector layout, cells re-sized on branch swing, b9e67ba)

`make prbsx-pex` on the same layout: 3609 capacitors, 210 HBTs, kpex **1205 s** (1253 s wall with the labelling,
4.8 GB; nice, not pinned, load 8-12). The same devices as the cells' netlists (2344 nMOS, 210 HBTs, 118 rppd).
Runs: `python3 bench/prbsx/xrun.py --pex NET --q 4 --corner typ --clock-ghz F --clocks N [--merge-parallel]`, NET the
flat netlist or build/prbsx/q4/xci/cellwire.spice ("parts"); every result line in bench/prbsx/results/compare.txt.

| netlist, run | clock (GHz) | clocks | 32 bits x 2 lanes | shifts | smallest \|diff\|, 32-bit window (mV) | supply (mA) | worst Vce (V) | ngspice (s) |
|---|---|---|---|---|---|---|---|---|
| flat | 12.5 | 34 | PASS | 92 / 29 | 239 | 184.5 | 1.413 | 405 |
| flat, merged | 12.5 | 34 | PASS | 45 / 109 | 265 | 184.6 | 1.413 | 87 |
| parts | 12.5 | 34 | PASS | 44 / 108 | 281 | 184.6 | 1.419 | 316 |
| parts, merged (the CI check) | 12.5 | 34 | PASS | 39 / 103 | 282 | 184.8 | 1.421 | 47 |
| flat, merged | 13.75 | 34 | FAIL (no shift fits) | - | 201 | 184.5 | 1.425 | 79 |
| parts, merged | 13.75 | 34 | FAIL (no shift fits) | - | 195 | 184.6 | 1.408 | 47 |
| flat | 12.5 | 146 | PASS; slips at lane bit 55 / 58 | 92 / 29 | 239 | 184.8 | 1.417 | 1049 |
| flat, merged | 12.5 | 146 | PASS; slips at lane bit 229 / 232 | 45 / 109 | 265 | 184.8 | 1.417 | 240 |
| parts, merged | 12.5 | 146 | PASS; slips at lane bit 235 / 238 | 39 / 103 | 282 | 184.9 | 1.421 | 203 |

- **Bits:** the same verdict at 12.5 GHz (PASS) and 13.75 GHz (FAIL with clean levels, wrong sequence) in both.
  Over 146 clocks all three slip at the **same state of the sequence** (lane 0: shift + first wrong bit = 92 + 55 =
  45 + 229 = 39 + 235 = position 20 mod 127).
- **Eye:** the parts netlist is **optimistic**: 281-282 mV against 239-265 mV in the 32-bit window (the windows
  nearest in content, shifts 44 and 45: 281 against 265 mV, +6 %); over every lane bit of the 146-clock runs 270 mV
  against 200 mV (merged) and 105 mV (not merged); in all three the smallest sample is 7 lane bits before the slip
  (the false injection, below), elsewhere the flat runs stay above 230 mV.
- **Supply current:** 184.6-184.9 mA both ways (0.1 %); worst Vce within 0.008 V.
- **Capacitance** on the 62 nets other than VDD/VSS (`python3 bench/prbsx/netcap.py --a FLAT --b PARTS`,
  results/netcap.md): parts 3804 fF against flat 4074 fF (0.934; per net median 0.939, lowest CKN 0.832, highest
  za4n 0.976). All capacitors: parts 5857 fF, flat 5557 fF (the bare wiring has more to the substrate and VDD/VSS).
  The missing 6-7 % is the wiring's coupling to the cells' metal under it. Extracting the wiring over the cells'
  Metal1-Metal3 (`wiring_gds.py --cell-metal`, `cellwire.py --cell-metal`, capacitors between cell metal dropped)
  brings it to 0.977 (median 0.975, but OUTN1 1.295), at 407 s of kpex: not within the CI budget, not used
  (results/netcap-cellmetal.md).

So the short check agrees with the flat extraction in bits, supply current and Vce at 12.5 and 13.75 GHz, and is
about 6 % (16-40 mV) optimistic in the eye: it is a regression check of the macro's bits, not a margin figure.

### Long run on the two-register layout (earlier macro): the start-up detector fires once per period at 12.5 GHz

`make prbs-macro-xfft` (flat, typ 12.5 GHz, 146 clocks, 1058 s wall): **FAIL**: lines 196.85 MHz apart = R/127,
all 62 below R/2 within 40 dB of the largest, but the bins halfway between them only 6.6 dB lower (median; the
schematic run: 42.9 dB): the window is not two repeats of one period, because the lanes slip (above; lane bit 55 /
58 in that run). The earlier layout slipped at lane bit ~187; on this layout the slip comes at a fixed state of the
sequence, wherever the run starts. Diagnosis (`xrun.py --probe zf:zfn za5:za5n zp0:zp0n zp1:zp1n`, flat, merged,
results/compare.txt): the start-up flag zf goes high in clock cycles 10-11 and 128-129 (za5, the AND of the two
registered half-detectors, one cycle earlier): a **false all-zero detection**, then the inject XOR moves the state, so
the lanes jump to another shift. At **10 GHz** (flat, merged, 146 clocks, results/fft-current.txt) the flag never
fires, both lanes hold 259 of 259 lane bits, every-bit eye 306 mV, and the FFT passes (halfway bins 34.4 dB lower).
So the 25 Gb/s lane rate is **not** met on a full period (the 32-bit check passes); 20 Gb/s is.

Which path: a 34-clock run of the same netlist with the core state and every detector net probed (it starts in the
same state, so the false flag comes at cycle 10 again), sampled 3 ps before the rising edge of the leaf clock that
captures each (`bench/prbsx/detector_diag.py`, results/detector-diag.txt). The upper half, za4 = s3..s6 all zero
(u_a2 -> u_a3 -> u_a4: three rg_and2_1 in series, registered by u_dp1 on ck1_2), does **not settle within the 80 ps
period**: in the state 1110000 (cycle 5) it should be high and is at -291 mV (za2 +171, za3 -72 mV: the chain still
rising), and in the next cycle it is high (+124 mV) when it should be low. The lower half za1 (two ANDs, u_dp0 on
ck1_1) is late too but settles in time where it matters. In cycle 8 u_dp1 so captures the stale "upper half zero" of
state 0100000 while u_dp0 captures the true "lower half zero" of state 0001000: za5 = zp0 AND zp1 is high in cycle 9,
the flag zf in cycle 10, and the inject XOR moves the state. The leaf clocks are 1-3 ps apart (not the cause). The
detector's timing assumption (each chain plus a DFF's setup within one clock, docs/prbs-macro.md) holds in the
schematic run up to 35 GHz but not with the macro's wiring at 12.5 GHz; the fix belongs to the start-up circuit of
`rulegrid prbs --macro` (e.g. at most one AND between registers, with equal latency for the two halves), not done here (done in session 9: section "The one-AND start-up detector" above).
The long check with every bit judged, `make prbs-macro-xci PRBSX_CI_CLOCKS=146 PRBSX_CI_BITS=254`, fails on it:
FAIL, no single shift fits the 254 lane bits (397 s wall with `taskset -c 0,1`, ngspice 325 s; results/xci.txt). Once
the detector holds, this is the stronger check; at 397 s it is over the 5-minute CI budget as it stands.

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

Why the flat run stays the reference beside the per-cell + wiring netlist of the CI check (above): the per-cell
netlists miss the coupling between the macro's Metal4/Metal5 routes and the cells' Metal1-Metal3 below them (measured
above: 6.6 % of the nets' capacitance, an eye 6 % too open). The pin metal is not counted twice there: the wiring
starts at the Via2 on the cells' Metal2 pin bar, the bar itself is the cell's. RC mode is not available (kpex stops on npn13G2 cells, kit-notes), so there is **no wire
resistance** in either way: long Metal4/Metal5 routes (12 mm of wire) are capacitance only. This is the main
limit of these figures.

Cost: kpex on the flat q = 4 macro **1466 s wall, 1308 s user, 4.3 GB** (`/usr/bin/time` around the kpex call;
the hierarchical run took 983 s; on the re-sized cells 1205 s). That is over the budget of a CI check: CI runs the
short check above instead (`make prbs-macro-xci`, 161 s on 2 cores).

## Simulation (`bench/prbsx/xrun.py`)

ngspice 45, the kit's corner libraries, VDD from build/sizing/budget.csv (3.05 V typ, x 0.9 slow), an ideal
differential clock at CK/CKN (swing 0.45 V, edges min(10 ps, T/10)), no INIT (the start-up brings the macro to the
sequence), as `prbs/macro_spice.py` does for the schematic. Pass = after 16 clocks each lane's next 32 bits equal the
reference LFSR (macro_spice.reference(), = prbs/ref_lfsr.v) at one shift, lane 1 - lane 0 = the Icarus proof's shift
difference, and every HBT's Vce stays below vce_limit (1.6 V). Also printed: how long each lane stays on the sequence
past the 32 bits (to the end of the run), supply current (averaged after the warm-up), power per lane = total / 2,
and on a PASS FOM (9) = power / (7 x lane rate) (prbs/macro_spice.py `fom9()`, shared with the schematic run).
The Vce judge is prbs/macro_spice.py's `read_vces` / `judge_vce` (the worst HBT = the one with the largest Vce,
`worst_vce`), shared with the schematic run. It is held on unequal inputs in both orders (issue 28): `make
case-c-vce1` re-judges three saved copies of the CI run (`--reuse`, the CI run's own arguments PRBSX_CI_ARGS) with
one HBT's Vce 1.61 V on the first VCE line, on the last (both must FAIL naming it) and 1.59 V on the last (PASS on
Vce, worst 1.590 V); `make extremes-check` feeds `worst_vce` unequal lists both ways round, and a copy of it with
min for max must fail there.
Damaged copy: `--damage-tap` moves u_x0's A input pair from s3/sn3 to s4/sn4 **in the extracted netlist** (the
devices of u_x0 found as the group joined by its own unnamed nets that touches s3, s6 and x0): it must FAIL.

### Results on the full layout before the re-sizing (earlier macro, two-register detector; every cell laid out: main 14:45, `make macro Q=4` 525.60 x 115.08 um, 60 nets)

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
  sequence. The long run on the re-sized layout (above) slips too: the lane rate stays an UNMET row.
- Worst HBT Vce 1.413 V (slow), below the model's 1.6 V vce_max at every corner run; above the kit's 1.4 V BVCEO
  minimum, as in the schematic run.
- Power of that earlier macro: 560 mW (every cell extracted: 2 x rg_bufo50_1, 2 x rg_bias_1, the 50-ohm
  terminations), 280 mW per lane at typ. The current macro's power and FOM (9): "Power and FOM (9)" above.
- FFT of the re-sized two-register layout: above (FAIL at 12.5 GHz, PASS at 10 GHz).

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

### The full netlist, on the re-sized cells (every cell laid out; earlier macro, two-register detector: 34 cells, not today's 39)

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
