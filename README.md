# rulegrid

A generated BiCMOS current-mode-logic (CML) cell kit for the IHP SG13G2 130 nm SiGe BiCMOS open process
(MOS-HBT cascode logic: nMOS on the clock pair, HBTs on the data pair). A cell is written once as a
symbolic layout (devices on a grid, net stubs; `cells/<cell>/<cell>.sym`); the `rulegrid` tool
(C++17, Boost Graph, Eigen) places it, routes it on Metal1-Metal3 with its own grid router and writes
GDS (its own stream writer), LEF and sidecars; a thin KLayout script places the kit's SG13_dev PCells
where the tool says. Every cell is checked with the kit's own DRC and LVS decks.

## On a fresh machine

The two commands (CI runs the second one through `.ci/run`):

```
make
make -j2 test
```

`make` builds the tool and every cell of the kit under `build/`; `make -j2 test` runs everything CI runs
(unit tests, DRC/LVS of the cells and their abutment arrays, the damaged copies each check must catch,
the fT/sizing tables, the PRBS proof, the schematic run and the short extracted check of the q = 4 PRBS macro). Nothing is needed by hand: the Python 3.12 venv for klayout-pex
and matplotlib is created by `make venv` (scripts/setup_venv.sh) from PyPI.

How long the test command takes on 2 cores (a clean clone with ../shared beside it, `taskset -c 0,1 bash .ci/run`):
1777 s (f49a885, 29.6 min) and 1849 s (8d1f0cc, the last code commit; 3669 CPU-s), each with this machine otherwise
idle; two runs side by side on separate core pairs: 1887 s and 1902 s. Issue 26 measured the commit before at 93 min (5593 s) on 2 cores of a 2.0 GHz Xeon where this machine (2.6 GHz)
had taken 2669 s (f84b2c0, 44.5 min): about 2.1 times as long. Scaled by that ratio, today's figure is about 3700-3900 s on such a
machine: **the 60-minute limit is expected not to hold on a 2-core machine as slow as issue 26's** (not
measured there); it holds here and on CI's machine (1625 s for the commit before, about half of this machine's time). What changed (issue 26; measured per recipe with a SHELL wrapper that logs each recipe's CPU time):
CI's characterization re-simulates the extracted netlists with kpex's identical parallel nMOS fingers merged into one
device with m (the same circuit, 3-10 times faster: rg_dff_2's `char-ci` from 1336 to 116 CPU-s, the 14 cells' from
4415 in a loaded run to 955, the whole NLDM grid still re-simulated at three corners); every ngspice run is one thread and OpenMP threads wait passively
(the fT sweeps had spun 46-106 s each beside other jobs for under 1 s of work); the kit's DRC runs its rule tables
deep and its extra-rule deck flat (docs/drc-sheet.md; the three sheets 1202 -> 659 CPU-s). The largest items now:
the DRC sheets, the characterizer's CI subset (rg_mux2_1 the largest, 217 CPU-s), the OpenROAD block with its DRC and
LVS (about 380 CPU-s), the PRBS macro (route, schematic and extracted runs, about 460), the 70 LVS damage tests (250)
and the cells' extractions (240).

## What is not delivered

Three things the mission (issue 1) asks for do not hold, and each is a row of UNMET.md:
- **The OCTC time constant (eq. 7).** No command computes the paper's open-circuit time constant from the extracted
  devices' parameters, and no datasheet shows it beside a latch's or flip-flop's simulated delay. The one value once
  written down (docs/template.md, 9.7 ps) came from a removed target and an earlier circuit.
- **Release 3 (shuttle readiness).** The q = 4 macro is not placed in an sg13g2_io pad frame, has no seal ring, and
  no DRC of the project runs with density (every run passes `--no_density`).
- **The test command within 60 minutes on every 2-core machine.** 1777-1849 s on this machine; on a machine as slow as issue 26's
  (2.0 GHz Xeon, about 2.1 times this one's time) about 3700-3900 s, past the limit (see above).

## The flow, and where it lives

| step | code | output |
|---|---|---|
| technology table (rules, layers, row template) | `src/tech/` (explained in docs/template.md) | |
| symbolic cell | `src/symbolic/`, format in docs/symbolic-format.md | |
| PCell probe | `scripts/probe_pcells.py` (KLayout) | `build/cells/x/x.footprints` |
| placement and device access | `src/placement/` | stubs, gate contacts, guard-ring contacts, rail ties |
| routing | `src/routing/` (Boost Graph, negotiated rip-up and re-route) | |
| writers | `src/writers/` (GDSII, LEF; Liberty comes from bench/char) | `x.routed.gds`, `x.lef`, `x.access`, `x.placement` |
| PCell placer | `scripts/place_pcells.py` (`klayout -zz -r`) | `build/cells/x/x.gds` |
| checks | `scripts/checks/`, `mk/checks.mk` | DRC, LVS (the hand CDL in the published port order), array DRC, template, damaged copies (layout and hand CDL); CI's DRC sheet (docs/drc-sheet.md) |
| current check | `scripts/em/`, `mk/em.mk` | `make em CELL=x` against the cell's budget (docs/em.md) |
| LEF check | `scripts/lefcheck/`, `mk/lefcheck.mk` | `make lef-check CELL=x` (docs/lef-check.md) |
| pin directions | `scripts/pindir/`, `mk/pindir.mk` | `make pindir-check`: .sym, LEF, .desc, Verilog, CDL `*.PININFO` and Liberty of every cell agree on each pin's direction (docs/pin-directions.md) |
| block | `block/`, `mk/block.mk` | `make block`: OpenROAD block, merged GDS, kit DRC and LVS (docs/block.md) |
| kit-copy check | `scripts/copycheck/`, `mk/copycheck.mk` | `make copy-check` |
| sizing | `bench/ft/`, `bench/bias/`, `bench/wirecap/`, `src/sizing/`, `mk/sizing.mk` | docs/sizing.md, docs/headroom.md |
| bias reference | `cells/rg_bias_1/` (hand CDL), `bench/bias/`, `mk/bias.mk` | bench/bias/results/report.md |
| current budget | `bench/budget/`, `mk/budget.mk` | `build/cells/x/x.budget` |
| PRBS (generator, macro netlists, floorplan) | `src/prbs/`, `prbs/`, `mk/prbs.mk` | docs/prbs.md, docs/prbs-macro.md |
| PRBS macro placed and routed (Metal4/Metal5 by the grid router, TopMetal1 power) | `src/macro/`, `mk/prbs.mk` | `make macro Q=4`: `build/prbs/q4/rg_prbs7_q4_macro.{routed,merged}.gds`, `.lef`, `.route`; `make macro-lvs`, `macro-em`, DRC on the sheet |
| PRBS macro schematic run | `prbs/macro_spice.py`, `mk/prbs.mk` | `make prbs-macro-spice` / `prbs-macro-sweep` / `prbs-macro-fft` (the macro CDL over the cells' hand CDLs, no parasitics; `prbs-macro-spice` runs in CI, the sweep and FFT are developer commands); docs/prbs-macro.md |
| PRBS macro extracted | `bench/prbsx/`, `mk/prbsx.mk` | `make prbs-macro-xci` (CI: cells' own extractions + the macro wiring's, first 32 bits per lane at typ); `make prbsx-pex` + `prbs-macro-xsweep` / `prbs-macro-xfft` (flat, developer); docs/prbs-macro-run.md. Schematic and extracted runs find their operating point the same way (ngspice's transient op, prbs/macro_spice.py `OP_LINES`), and each result line states the macro's power, per lane and FOM (9) of the paper (on a PASS) |
| characterization | `bench/char/`, `mk/char.mk`, `mk/pex.mk` | `cells/x/char.json`, `lib/rulegrid_*.lib`, `cells/x/datasheet.md`, `UNMET.md`, the README figure table |

A cell's own story is under `cells/<cell>/`: symbolic source, hand-written CDL, Verilog model, datasheet. Its views
state each pin's direction the same way (the hand CDL in a `*.PININFO` line; a bias pin the cell drives, rg_bias_1's
VB, is `pin VB bias output` in the .sym and `direction: output` in the .desc): `make pindir-check`.
The Verilog models share their differential-buffer and latch bodies from `cells/common/cml_models.vh` (every
Icarus run passes `-I cells/common`).

Targets: `make cell CELL=x`, `make drc CELL=x`, `make bias`, `make budget`, `make wirecap`, `make lvs CELL=x`, `make drc-array CELL=x`,
`make damage-tests CELL=x`, `make lvs-cdl-damage`, `make drc-sheet`, `make em CELL=x`, `make lef-check CELL=x`, `make pindir-check`, `make block`, `make copy-check`, `make ft`, `make size`, `make prbs-sim`, `make macro Q=4`, `make macro-lvs`, `make macro-em`, `make pex CELL=x`,
`make prbs-macro-spice`, `make prbs-macro-sweep`, `make prbs-macro-xci`, `make char CELL=x`, `make char-ci CELL=x`, `make lib-resim-check`, `make gates-check`, `make extremes-check`, `make case-c-vce1`, `make datasheet CELL=x`, `make lib`, `make sta-check`, `make unmet`, `make figures`, `make release`.

## LVS of the hand CDLs

A cell's LVS (`make lvs CELL=x`) compares its layout with its hand CDL. The kit's LVS matches a cell's top pins by
name, so it cannot see the order of the hand CDL's `.SUBCKT` line, on which every netlist that instantiates the cell by
position relies. The order the cell publishes is its .sym's pin order (docs/symbolic-format.md; the LEF's PIN order
follows it): the LVS reference is the hand CDL, renamed `x__hand`, instantiated by position inside
`.SUBCKT x <published order>` (`build/cells/x/x.lvsref.cdl`, `scripts/checks/cdlref.py ref`), so a hand CDL with two
ports exchanged fails its LVS; after it, `cdlref.py order` requires the `.SUBCKT` line and the Verilog model's ports in
that order (it also sees an exchange the circuit is symmetric in, rg_term50_1's P and N, which no LVS can).
The kit's LVS compares device sizes (MOS W and L, rppd w and l, npn13G2 le and we) with a relative tolerance of 1e-6,
measured and stated in `scripts/checks/cdlref.py`. `make lvs-cdl-damage` (CI, about 30-50 s on 2 cores) judges damaged
hand CDLs made from the committed ones: on rg_latcht_1 a MOS's W, another's L, a resistor's l and an npn13G2's le
1.5 x the tolerance off (LVS must fail on that device) and every size of every device 0.5 x the tolerance off (must
pass); two ports exchanged in the `.SUBCKT` line only (rg_sel2_1 A/B, rg_latcht_1 Q/QN, rg_bufdat_1 VDD/VSS: LVS and
`order` must fail; rg_term50_1 P/N: `order` must fail); rg_sel2_1's Verilog model with A/B exchanged (`order` must fail).

## Parasitic extraction

`make pex CELL=x` runs klayout-pex (kpex, installed into build/venv by `make venv`) in 2.5D, CC mode (coupling
capacitances, no wire resistance). It writes `build/cells/x/x.pex.spice`, a flat `.SUBCKT` with the kit's devices
and the extracted capacitors, which ngspice simulates with the kit's corner libraries. **RC mode does not work on
HBT cells in this kit:** kpex stops on any cell holding an npn13G2 (layer EmWind 33/0 is missing from its
technology). All CML cells with HBTs use CC mode; RC is for cells without an HBT. kpex's built-in LVS reports a
mismatch on multi-finger nMOS cells that `make lvs` matches; the project's LVS is the gate. Details in
docs/extraction.md.

## Characterization, Liberty, datasheets, unmet figures

One characterizer (`bench/char/`, README there) takes every cell with a description (`cells/x/x.desc`,
docs/cell-description.md) through its extracted netlist at typ, slow and fast: supply current, swing, bits against
the Verilog model, NLDM arcs, setup/hold, toggle rate, input capacitance, Vce of every HBT, DC tests.
`make char CELL=x` is the full run (a developer's command); `make char-update CELL=x` commits its results
(`cells/x/char.json`) and regenerates `lib/rulegrid_{typ,slow,fast}.lib`, `cells/x/datasheet.md`, the README figure table and `UNMET.md`,
the one list of figures the project states but does not meet yet. CI (`make char-ci-x`, `lib-resim-check`,
`lib-check`, `sta-check`, `datasheet-check`, `unmet-check`, `gates-check`) re-runs, on every cell's extracted
netlist, the bit pattern at typ and slow and, at typ, slow and fast, the operating point, every arc over the whole
NLDM grid (the full run's own deck, on the extracted netlist with its identical parallel fingers merged into one
device with m: the same circuit, every entry within 1.1 % of the full run's, 3-10 times faster), and brackets of the setup/hold constraints, and compares every entry type of the three Liberty files with
that re-simulation (delays and transitions within 10 % of each table entry, timing_sense, timing_type, setup/hold,
pin capacitance, leakage; bench/char/README.md says what it cannot see), and the stored results the datasheets and
the README table are written from (supply current, input capacitance, swing, Vce) with it too; the toggle and
data-rate figures (and the energy per bit made from them) come from the full runs only and are not re-simulated. `make gates-check` holds every gate with a stated limit at that limit; `make extremes-check` holds every judged or reported worst, least or greatest value (Vce, setup/hold, highest rate, swing, largest deviation) on unequal inputs in both orders, and `make case-c-vce1` the macro's worst HBT Vce on the shared case of issue 28. `make test` prints UNMET.md
first; `make release` refuses while it holds a row.

## Logic cells and buffers beside the kit's CMOS cells

Extracted, typ and slow, every characterized logic cell and buffer (issues 11, 12; the full datasheets are
cells/x/datasheet.md, figures below target in UNMET.md). A CML cell draws its tail current whatever the rate; the
kit's cells draw almost nothing standing still and spend their energy per transition, so their static figure is
leakage only. The table is generated by `make figures` from the committed cells/x/char.json and the kit's Liberty;
CI's `make figures-check` regenerates and compares it.

<!-- FIGURES begin: generated by `make figures` (bench/char/figures.py); do not edit -->

| cell | corner | area (um2) | device-area share | I (mA) | P (mW) | swing (mV) | arc | delay FO1 (ps) | delay FO4 (ps) | max rate at the stated fanouts | energy per bit at the FO1 rate (pJ) | kit cell | kit arc | kit area (um2) | kit delay FO1 / FO4 (ps) | kit leakage (nW) | kit energy per output transition, FO1 (fJ) | kit FO1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rg_and2_1 | typ | 780.2 | 45.7 % | 3.34 | 10.19 | 309 | A->Z | 4.9 | 10.1 | - | - | sg13g2_and2_1 | A->X | 9.1 | 65.6 / 86.9 | 0.14 | 7.9 | 2.54 |
| rg_and2_1 | typ | 780.2 | 45.7 % | 3.34 | 10.19 | 309 | B->Z | 13.3 | 18.9 | - | - | sg13g2_and2_1 | B->X | 9.1 | 70.5 / 91.7 | 0.14 | 8.7 | 2.54 |
| rg_and2_1 | slow | 780.2 | 45.7 % | 3.42 | 9.38 | 340 | A->Z | 6.1 | 12.5 | - | - | sg13g2_and2_1 | A->X | 9.1 | 99.5 / 131.2 | 0.64 | 6.3 | 2.38 |
| rg_and2_1 | slow | 780.2 | 45.7 % | 3.42 | 9.38 | 340 | B->Z | 15.0 | 22.0 | - | - | sg13g2_and2_1 | B->X | 9.1 | 106.7 / 138.3 | 0.64 | 6.9 | 2.37 |
| rg_bufclk_1 | typ | 562.5 | 27.8 % | 2.02 | 6.15 | 460 | A->Z | 5.2 | 10.0 | FO1 59, FO4 22 Gb/s | 0.104 | sg13g2_buf_1 | A->X | 7.3 | 54.6 / 72.9 | 0.11 | 7.3 | 2.26 |
| rg_bufclk_1 | typ | 562.5 | 27.8 % | 2.02 | 6.15 | 460 | A->Z | 5.2 | 10.0 | FO1 59, FO4 22 Gb/s | 0.104 | sg13g2_buf_16 | A->X | 45.4 | 62.6 / 72.2 | 1.39 | 84.6 | 17.05 |
| rg_bufclk_1 | slow | 562.5 | 27.8 % | 2.06 | 5.65 | 515 | A->Z | 6.6 | 13.5 | FO1 115, FO4 42 Gb/s | 0.049 | sg13g2_buf_1 | A->X | 7.3 | 81.1 / 108.3 | 0.53 | 5.8 | 2.12 |
| rg_bufclk_1 | slow | 562.5 | 27.8 % | 2.06 | 5.65 | 515 | A->Z | 6.6 | 13.5 | FO1 115, FO4 42 Gb/s | 0.049 | sg13g2_buf_16 | A->X | 45.4 | 92.2 / 106.4 | 6.74 | 66.6 | 15.92 |
| rg_bufdat_1 | typ | 1787.2 | 24.0 % | 11.65 | 35.54 | 457 | A->Z | 9.0 | 9.9 | FO1 39, FO6 41 Gb/s | 0.911 | sg13g2_buf_1 | A->X | 7.3 | 54.6 / 72.9 | 0.11 | 7.3 | 2.26 |
| rg_bufdat_1 | typ | 1787.2 | 24.0 % | 11.65 | 35.54 | 457 | A->Z | 9.0 | 9.9 | FO1 39, FO6 41 Gb/s | 0.911 | sg13g2_buf_16 | A->X | 45.4 | 62.6 / 72.2 | 1.39 | 84.6 | 17.05 |
| rg_bufdat_1 | slow | 1787.2 | 24.0 % | 11.92 | 32.72 | 512 | A->Z | 11.2 | 12.6 | FO1 69, FO6 59 Gb/s | 0.474 | sg13g2_buf_1 | A->X | 7.3 | 81.1 / 108.3 | 0.53 | 5.8 | 2.12 |
| rg_bufdat_1 | slow | 1787.2 | 24.0 % | 11.92 | 32.72 | 512 | A->Z | 11.2 | 12.6 | FO1 69, FO6 59 Gb/s | 0.474 | sg13g2_buf_16 | A->X | 45.4 | 92.2 / 106.4 | 6.74 | 66.6 | 15.92 |
| rg_bufo50_1 | typ | 1633.0 | 39.7 % | 12.00 | 36.60 | 302 | A->Z | 3.5 | - (306 fF, past the 80 fF table) | FO1 112 Gb/s | 0.327 | sg13g2_buf_1 | A->X | 7.3 | 54.6 / 72.9 | 0.11 | 7.3 | 2.26 |
| rg_bufo50_1 | typ | 1633.0 | 39.7 % | 12.00 | 36.60 | 302 | A->Z | 3.5 | - (306 fF, past the 80 fF table) | FO1 112 Gb/s | 0.327 | sg13g2_buf_16 | A->X | 45.4 | 62.6 / 72.2 | 1.39 | 84.6 | 17.05 |
| rg_bufo50_1 | slow | 1633.0 | 39.7 % | 11.99 | 32.91 | 321 | A->Z | - (124 fF, past the 80 fF table) | - (497 fF, past the 80 fF table) | FO1 119 Gb/s | 0.277 | sg13g2_buf_1 | A->X | 7.3 | 81.1 / 108.3 | 0.53 | 5.8 | 2.12 |
| rg_bufo50_1 | slow | 1633.0 | 39.7 % | 11.99 | 32.91 | 321 | A->Z | - (124 fF, past the 80 fF table) | - (497 fF, past the 80 fF table) | FO1 119 Gb/s | 0.277 | sg13g2_buf_16 | A->X | 45.4 | 92.2 / 106.4 | 6.74 | 66.6 | 15.92 |
| rg_dff_1 | typ | 2059.3 | 35.7 % | 8.88 | 27.09 | 466 | CK->Q | 15.0 | 17.3 | FO1 44, FO4 30 GHz | 0.616 | sg13g2_dfrbp_1 | CLK->Q | 52.6 | 185.5 / 206.1 | 0.57 | 33.8 | 2.80 |
| rg_dff_1 | slow | 2059.3 | 35.7 % | 9.08 | 24.91 | 516 | CK->Q | 17.1 | 20.2 | FO1 53, FO4 45 GHz | 0.470 | sg13g2_dfrbp_1 | CLK->Q | 52.6 | 288.0 / 318.9 | 2.63 | 26.7 | 2.61 |
| rg_dff_2 | typ | 5914.9 | 18.9 % | 22.29 | 67.97 | 465 | CK->Q | 15.5 | 17.5 | FO1 52, FO4 35 GHz | 1.307 | sg13g2_dfrbp_2 | CLK->Q | 54.4 | 228.7 / 238.4 | 0.69 | 40.8 | 2.81 |
| rg_dff_2 | slow | 5914.9 | 18.9 % | 22.75 | 62.46 | 515 | CK->Q | 17.7 | 20.4 | FO1 60, FO4 51 GHz | 1.041 | sg13g2_dfrbp_2 | CLK->Q | 54.4 | 354.2 / 368.7 | 3.21 | 32.0 | 2.62 |
| rg_latch_1 | typ | 1088.6 | 21.5 % | 1.28 | 3.90 | 363 | D->Q | 7.4 | 12.8 | FO1 46, FO4 25 GHz | 0.276 | sg13g2_dlhq_1 | D->Q | 30.8 | 169.9 / 188.8 | 0.37 | 16.5 | 2.28 |
| rg_latch_1 | typ | 1088.6 | 21.5 % | 1.28 | 3.90 | 363 | CK->Q | 12.4 | 18.2 | FO1 46, FO4 25 GHz | 0.276 | sg13g2_dlhq_1 | GATE->Q | 30.8 | 159.1 / 177.9 | 0.37 | 14.6 | 2.28 |
| rg_latch_1 | slow | 1088.6 | 21.5 % | 0.92 | 2.52 | 283 | D->Q | 8.4 | 14.3 | FO1 36, FO4 20 GHz | 0.295 | sg13g2_dlhq_1 | D->Q | 30.8 | 262.1 / 290.1 | 1.70 | 12.9 | 2.13 |
| rg_latch_1 | slow | 1088.6 | 21.5 % | 0.92 | 2.52 | 283 | CK->Q | 16.0 | 22.6 | FO1 36, FO4 20 GHz | 0.295 | sg13g2_dlhq_1 | GATE->Q | 30.8 | 246.5 / 274.4 | 1.70 | 11.0 | 2.13 |
| rg_latcht_1 | typ | 1088.6 | 21.3 % | 1.07 | 3.26 | 305 | D->Q | 6.4 | 11.1 | FO1 42, FO4 21 GHz | 0.287 | sg13g2_dlhq_1 | D->Q | 30.8 | 169.9 / 188.8 | 0.37 | 16.5 | 2.28 |
| rg_latcht_1 | typ | 1088.6 | 21.3 % | 1.07 | 3.26 | 305 | CK->Q | 12.3 | 17.3 | FO1 42, FO4 21 GHz | 0.287 | sg13g2_dlhq_1 | GATE->Q | 30.8 | 159.1 / 177.9 | 0.37 | 14.6 | 2.28 |
| rg_latcht_1 | slow | 1088.6 | 21.3 % | 1.09 | 2.98 | 334 | D->Q | 8.0 | 14.5 | FO1 49, FO4 26 GHz | 0.226 | sg13g2_dlhq_1 | D->Q | 30.8 | 262.1 / 290.1 | 1.70 | 12.9 | 2.13 |
| rg_latcht_1 | slow | 1088.6 | 21.3 % | 1.09 | 2.98 | 334 | CK->Q | 14.0 | 20.7 | FO1 49, FO4 26 GHz | 0.226 | sg13g2_dlhq_1 | GATE->Q | 30.8 | 246.5 / 274.4 | 1.70 | 11.0 | 2.13 |
| rg_latcht_2 | typ | 1596.7 | 17.2 % | 1.86 | 5.69 | 308 | D->Q | 5.0 | 7.6 | FO1 60, FO4 35 GHz | 0.519 | sg13g2_dlhq_1 | D->Q | 30.8 | 169.9 / 188.8 | 0.37 | 16.5 | 2.28 |
| rg_latcht_2 | typ | 1596.7 | 17.2 % | 1.86 | 5.69 | 308 | CK->Q | 11.1 | 13.7 | FO1 60, FO4 35 GHz | 0.519 | sg13g2_dlhq_1 | GATE->Q | 30.8 | 159.1 / 177.9 | 0.37 | 14.6 | 2.28 |
| rg_latcht_2 | slow | 1596.7 | 17.2 % | 1.89 | 5.20 | 340 | D->Q | 6.3 | 9.7 | FO1 66, FO4 37 GHz | 0.434 | sg13g2_dlhq_1 | D->Q | 30.8 | 262.1 / 290.1 | 1.70 | 12.9 | 2.13 |
| rg_latcht_2 | slow | 1596.7 | 17.2 % | 1.89 | 5.20 | 340 | CK->Q | 12.4 | 16.0 | FO1 66, FO4 37 GHz | 0.434 | sg13g2_dlhq_1 | GATE->Q | 30.8 | 246.5 / 274.4 | 1.70 | 11.0 | 2.13 |
| rg_mux2_1 | typ | 1850.7 | 36.1 % | 6.33 | 19.32 | 310 | CK->Z (CK rise) | 15.3 | 17.8 | FO1 30, FO4 28 Gb/s | 0.644 | sg13g2_mux2_1 | S->X | 18.1 | 106.8 / 152.5 | 0.25 | 13.0 | 5.05 |
| rg_mux2_1 | typ | 1850.7 | 36.1 % | 6.33 | 19.32 | 310 | CK->Z (CK fall) | 14.4 | 16.8 | FO1 30, FO4 28 Gb/s | 0.644 | sg13g2_mux2_1 | S->X | 18.1 | 106.8 / 152.5 | 0.25 | 13.0 | 5.05 |
| rg_mux2_1 | typ | 1850.7 | 36.1 % | 6.33 | 19.32 | 310 | B->Z | 3.3 | 5.2 | FO1 30, FO4 28 Gb/s | 0.644 | sg13g2_mux2_1 | A0->X | 18.1 | 93.2 / 120.0 | 0.25 | 10.8 | 2.78 |
| rg_mux2_1 | slow | 1850.7 | 36.1 % | 6.46 | 17.74 | 342 | CK->Z (CK rise) | 17.1 | 20.3 | FO1 36, FO4 32 Gb/s | 0.493 | sg13g2_mux2_1 | S->X | 18.1 | 163.1 / 229.5 | 1.06 | 10.3 | 4.64 |
| rg_mux2_1 | slow | 1850.7 | 36.1 % | 6.46 | 17.74 | 342 | CK->Z (CK fall) | 16.2 | 19.4 | FO1 36, FO4 32 Gb/s | 0.493 | sg13g2_mux2_1 | S->X | 18.1 | 163.1 / 229.5 | 1.06 | 10.3 | 4.64 |
| rg_mux2_1 | slow | 1850.7 | 36.1 % | 6.46 | 17.74 | 342 | B->Z | 4.1 | 6.6 | FO1 36, FO4 32 Gb/s | 0.493 | sg13g2_mux2_1 | A0->X | 18.1 | 143.9 / 183.4 | 1.06 | 8.2 | 2.59 |
| rg_sel2_1 | typ | 753.0 | 35.4 % | 1.87 | 5.69 | 309 | A->Z | 4.4 | 7.9 | - | - | sg13g2_mux2_1 | A1->X | 18.1 | 91.7 / 120.3 | 0.25 | 10.9 | 2.88 |
| rg_sel2_1 | typ | 753.0 | 35.4 % | 1.87 | 5.69 | 309 | B->Z | 4.4 | 7.9 | - | - | sg13g2_mux2_1 | A0->X | 18.1 | 93.2 / 120.0 | 0.25 | 10.8 | 2.78 |
| rg_sel2_1 | typ | 753.0 | 35.4 % | 1.87 | 5.69 | 309 | S->Z | 10.2 | 13.8 | - | - | sg13g2_mux2_1 | S->X | 18.1 | 106.8 / 152.5 | 0.25 | 13.0 | 5.05 |
| rg_sel2_1 | slow | 753.0 | 35.4 % | 1.90 | 5.21 | 341 | A->Z | 5.4 | 9.7 | - | - | sg13g2_mux2_1 | A1->X | 18.1 | 144.4 / 185.7 | 1.06 | 8.3 | 2.70 |
| rg_sel2_1 | slow | 753.0 | 35.4 % | 1.90 | 5.21 | 341 | B->Z | 5.4 | 9.7 | - | - | sg13g2_mux2_1 | A0->X | 18.1 | 143.9 / 183.4 | 1.06 | 8.2 | 2.59 |
| rg_sel2_1 | slow | 753.0 | 35.4 % | 1.90 | 5.21 | 341 | S->Z | 11.2 | 15.7 | - | - | sg13g2_mux2_1 | S->X | 18.1 | 163.1 / 229.5 | 1.06 | 10.3 | 4.64 |
| rg_xor2_1 | typ | 780.2 | 45.7 % | 3.34 | 10.19 | 308 | A->Z | 5.0 | 10.0 | - | - | sg13g2_xor2_1 | A->X | 14.5 | 100.4 / 175.6 | 0.18 | 9.2 | 5.75 |
| rg_xor2_1 | typ | 780.2 | 45.7 % | 3.34 | 10.19 | 308 | B->Z | 13.7 | 19.2 | - | - | sg13g2_xor2_1 | B->X | 14.5 | 95.4 / 160.5 | 0.18 | 7.8 | 5.14 |
| rg_xor2_1 | slow | 780.2 | 45.7 % | 3.42 | 9.38 | 338 | A->Z | 6.1 | 12.3 | - | - | sg13g2_xor2_1 | A->X | 14.5 | 151.2 / 261.2 | 0.86 | 7.3 | 5.31 |
| rg_xor2_1 | slow | 780.2 | 45.7 % | 3.42 | 9.38 | 338 | B->Z | 15.4 | 22.4 | - | - | sg13g2_xor2_1 | B->X | 14.5 | 144.9 / 241.9 | 0.86 | 6.2 | 4.84 |

Ours: extracted netlist (kpex 2.5D CC), `make char CELL=x` (cells/x/char.json; typ: mos_tt/hbt_typ/res_typ 27 C, slow: mos_ss/hbt_wcs/res_wcs 85 C, VDD - 10 %). I: static supply current (mean over the input states); P = I x VDD, drawn whatever the rate (CML). Swing: single-ended, first output pin, bit pattern at the stated fanout. Delay: mean of rise and fall at 15 ps input transition, load FO1 / FO4 = 1 / 4 x the cell's fanout unit (large-signal input capacitance), from its NLDM table, inside the table only: where that load lies past the table's largest load no delay is given ('- (load, past the table)'; the Liberty file's max_capacitance stops a timer there too). Max rate: latch and dff the divide-by-2 clock (rg_latcht_1 as a two-latch divider, rg_dff_1 with QN fed back), mux the data rate (two bits per clock, re-timed random data), buffers the data rate on PRBS7, each with every bit equal to the Verilog model and an eye of >= 90 % of the stated swing; '-': no rate bench for that cell. Energy per bit = P / the FO1 rate; a cell with a follower-level clock (rg_latcht_1) adds one clock follower's current (measured at the corner; a flip-flop's two latches share one follower pair), as the energy-per-bit target of docs/sizing.md counts it. Device-area share: `make area-share CELL=x` (PCell boxes, rings included, over the cell area).

Kit: sg13g2_stdcell_typ_1p20V_25C.lib (typ) and sg13g2_stdcell_slow_1p08V_125C.lib (slow) under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib; the kit cell is the `kit_nearest` entry of our .desc. Its delay at its own FO1 / FO4 (1 / 4 x the capacitance of the mapped input pin), input transition clamped to its smallest table point; leakage: cell_leakage_power (a CMOS cell draws almost nothing standing still); energy per output transition: its internal_power table of that arc at FO1 + C_FO1 x VDD^2 / 2. Regenerated and compared in CI by `make figures-check`.

<!-- FIGURES end -->

## Performance (rg_latcht_1)

- `rulegrid cell` alone (place, route, write GDS/LEF; 157 x 46 grid, 10 nets): 0.195 s median wall over 10 runs
  (`farm-bench -n 10 -- build/tool/rulegrid cell cells/rg_latcht_1/rg_latcht_1.sym --footprints ... --out ...`).
- Full `make cell CELL=rg_latcht_1` with the tool already built (KLayout PCell probe + rulegrid + PCell placer): 5.1 s
  (`/usr/bin/time make cell CELL=rg_latcht_1`).
- The kit's DRC on the cell (`run_drc.py --no_density --mp=2`, all decks including the extra rules): about 50 s. `scripts/checks/drc.py` runs
  it as two runs of the runner, the rule tables deep and the extra-rule deck flat (docs/drc-sheet.md): CI's DRC sheets in 659 instead of 1202 CPU-s.
- Characterizer, on 2 cores (`taskset -c 0,1`, machine shared with other jobs): full run `make char CELL=rg_latcht_1`
  (3 corners: op, Cin, bits, 2 arcs x 16 points, setup/hold scans, toggle sweeps at FO1/FO4) 804 s; CI subset
  `make char-ci-rg_latcht_1` (then: bits/swing/Vce at typ and slow, one arc point, 4 damaged copies) 47 s; with the
  Liberty re-simulation of issue 18 (every arc over the grid, op and setup/hold brackets at three corners, the
  libverify selftest) 73 s on 4 cores beside a 2-core CI run (`make char-ci-rg_latcht_1 char-ci-rg_term50_1`). rg_term50_1:
  full 3-5 s; CI subset with `lib-check datasheet-check unmet-check sta-check` 11 s. The former latch-check
  (bench/latch, about 25 min of CI) is gone.
- rg_mux2_1 (session 8, machine loaded with other helpers' jobs, load average 15-30 on 8 cores): full run
  `make char CELL=rg_mux2_1` (3 corners, 3 arcs x 16 points, setup/hold, data-rate sweeps at FO1/FO4) 2073 s;
  `taskset -c 0,1 make char-ci-rg_mux2_1` (5 damaged copies, one of them the extracted netlist with A and B swapped)
  338 s, where `taskset -c 0,1 make char-ci-rg_latcht_1` took 273 s at the same time (47 s above, idle machine).
  Since the damaged-netlist runs reuse the CI run's operating point (`--op-from`): 412 s at load average ~20, of it
  the CI run itself 266 s (rg_latcht_1's 107 s beside it), halved resistor 25 s, swapped inputs 31 s, swapped
  .desc 142 s. Last run (15:07, load average 4-9): 401 s including a pex + LVS rebuild; the CI run 229 s, damaged
  copies 26 / 25 / 104 s: about 6 min on 2 cores, above the 1-2 min aimed at (the bit pattern at typ and slow on the
  128-device extraction is the bulk).

## Tools

KLayout 0.30 (PCells, the kit's DRC and LVS), ngspice 45 with the kit's models, Icarus Verilog 13, Boost 1.83
(Graph), Eigen 3, CMake, GCC 12 (portable flags only, no host-specific -march); klayout-pex and matplotlib from PyPI into `build/venv`.
No named package was refused by a registry so far.
