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
the fT/sizing tables, the PRBS proof). Nothing is needed by hand: the Python 3.12 venv for klayout-pex
and matplotlib is created by `make venv` (scripts/setup_venv.sh) from PyPI.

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
| checks | `scripts/checks/`, `mk/checks.mk` | DRC, LVS, array DRC, template, damaged copies; CI's DRC sheet (docs/drc-sheet.md) |
| current check | `scripts/em/`, `mk/em.mk` | `make em CELL=x` against the cell's budget (docs/em.md) |
| LEF check | `scripts/lefcheck/`, `mk/lefcheck.mk` | `make lef-check CELL=x` (docs/lef-check.md) |
| block | `block/`, `mk/block.mk` | `make block`: OpenROAD block, merged GDS, kit DRC and LVS (docs/block.md) |
| kit-copy check | `scripts/copycheck/`, `mk/copycheck.mk` | `make copy-check` |
| sizing | `bench/ft/`, `bench/bias/`, `bench/wirecap/`, `src/sizing/`, `mk/sizing.mk` | docs/sizing.md, docs/headroom.md |
| bias reference | `cells/rg_bias_1/` (hand CDL), `bench/bias/`, `mk/bias.mk` | bench/bias/results/report.md |
| current budget | `bench/budget/`, `mk/budget.mk` | `build/cells/x/x.budget` |
| PRBS (generator, macro netlists, floorplan) | `src/prbs/`, `prbs/`, `mk/prbs.mk` | docs/prbs.md, docs/prbs-macro.md |
| characterization | `bench/char/`, `mk/char.mk`, `mk/pex.mk` | `cells/x/char.json`, `lib/rulegrid_*.lib`, `cells/x/datasheet.md`, `UNMET.md` |

A cell's own story is under `cells/<cell>/`: symbolic source, hand-written CDL, Verilog model, datasheet.
The Verilog models share their differential-buffer and latch bodies from `cells/common/cml_models.vh` (every
Icarus run passes `-I cells/common`).

Targets: `make cell CELL=x`, `make drc CELL=x`, `make bias`, `make budget`, `make wirecap`, `make lvs CELL=x`, `make drc-array CELL=x`,
`make damage-tests CELL=x`, `make drc-sheet`, `make em CELL=x`, `make lef-check CELL=x`, `make block`, `make copy-check`, `make ft`, `make size`, `make prbs-sim`, `make pex CELL=x`,
`make char CELL=x`, `make char-ci CELL=x`, `make datasheet CELL=x`, `make lib`, `make sta-check`, `make unmet`, `make release`.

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
(`cells/x/char.json`) and regenerates `lib/rulegrid_{typ,slow,fast}.lib`, `cells/x/datasheet.md` and `UNMET.md`,
the one list of figures the project states but does not meet yet. CI (`make char-ci-x`, `lib-check`, `sta-check`,
`datasheet-check`, `unmet-check`) re-checks a subset; `make test` prints UNMET.md first; `make release` refuses
while it holds a row.

## Logic cells beside the kit's CMOS cells (rg_xor2_1, rg_and2_1, rg_sel2_1)

Extracted, typ and slow (`make kit-compare`; the full datasheets are cells/x/datasheet.md, figures below target in
UNMET.md). A CML cell draws its tail current whatever the rate; the kit's cells draw almost nothing standing still
and spend their power per transition, so their static figure is leakage only.

| cell | corner | arc | area (um2) | delay 15 ps / 15 fF (ps) | static power (mW) | kit cell | kit arc | kit area (um2) | kit delay (ps) | kit leakage (nW) |
|---|---|---|---|---|---|---|---|---|---|---|
| rg_and2_1 | typ | A->Z | 780.2 | 5.5 | 10.19 | sg13g2_and2_1 | A->X | 9.1 | 100.3 | 0.14 |
| rg_and2_1 | typ | B->Z | 780.2 | 13.9 | 10.19 | sg13g2_and2_1 | B->X | 9.1 | 105.3 | 0.14 |
| rg_and2_1 | slow | A->Z | 780.2 | 6.5 | 9.38 | sg13g2_and2_1 | A->X | 9.1 | 155.4 | 0.64 |
| rg_and2_1 | slow | B->Z | 780.2 | 15.4 | 9.38 | sg13g2_and2_1 | B->X | 9.1 | 163.0 | 0.64 |
| rg_sel2_1 | typ | A->Z | 753.0 | 4.5 | 5.70 | sg13g2_mux2_1 | A1->X | 18.1 | 131.7 | 0.25 |
| rg_sel2_1 | typ | B->Z | 753.0 | 4.5 | 5.70 | sg13g2_mux2_1 | A0->X | 18.1 | 132.5 | 0.25 |
| rg_sel2_1 | typ | S->Z | 753.0 | 10.4 | 5.70 | sg13g2_mux2_1 | S->X | 18.1 | 136.8 | 0.25 |
| rg_sel2_1 | slow | A->Z | 753.0 | 5.4 | 5.21 | sg13g2_mux2_1 | A1->X | 18.1 | 207.0 | 1.06 |
| rg_sel2_1 | slow | B->Z | 753.0 | 5.4 | 5.21 | sg13g2_mux2_1 | A0->X | 18.1 | 206.9 | 1.06 |
| rg_sel2_1 | slow | S->Z | 753.0 | 11.2 | 5.21 | sg13g2_mux2_1 | S->X | 18.1 | 212.5 | 1.06 |
| rg_xor2_1 | typ | A->Z | 780.2 | 5.5 | 10.19 | sg13g2_xor2_1 | A->X | 14.5 | 140.8 | 0.18 |
| rg_xor2_1 | typ | B->Z | 780.2 | 14.2 | 10.19 | sg13g2_xor2_1 | B->X | 14.5 | 137.1 | 0.18 |
| rg_xor2_1 | slow | A->Z | 780.2 | 6.4 | 9.38 | sg13g2_xor2_1 | A->X | 14.5 | 218.0 | 0.86 |
| rg_xor2_1 | slow | B->Z | 780.2 | 15.8 | 9.38 | sg13g2_xor2_1 | B->X | 14.5 | 212.8 | 0.86 |

Ours: extracted netlist, `make char CELL=x` (cells/x/char.json), VDD of `make size`. Kit: sg13g2_stdcell_typ_1p20V_25C.lib (typ) and sg13g2_stdcell_slow_1p08V_125C.lib (slow); its delay at 15 fF with the input transition clamped to its smallest table point (18.6 ps). Made by `make kit-compare` (bench/char/kitcompare.py).

## Performance (rg_latcht_1)

- `rulegrid cell` alone (place, route, write GDS/LEF; 157 x 46 grid, 10 nets): 0.195 s median wall over 10 runs
  (`farm-bench -n 10 -- build/tool/rulegrid cell cells/rg_latcht_1/rg_latcht_1.sym --footprints ... --out ...`).
- Full `make cell CELL=rg_latcht_1` with the tool already built (KLayout PCell probe + rulegrid + PCell placer): 5.1 s
  (`/usr/bin/time make cell CELL=rg_latcht_1`).
- The kit's DRC on the cell (`run_drc.py --no_density --mp=2`, all decks including the extra rules): about 50 s.
- Characterizer, on 2 cores (`taskset -c 0,1`, machine shared with other jobs): full run `make char CELL=rg_latcht_1`
  (3 corners: op, Cin, bits, 2 arcs x 16 points, setup/hold scans, toggle sweeps at FO1/FO4) 804 s; CI subset
  `make char-ci-rg_latcht_1` (bits/swing/Vce at typ and slow, one arc point, 4 damaged copies) 47 s. rg_term50_1:
  full 3-5 s; CI subset with `lib-check datasheet-check unmet-check sta-check` 11 s. The former latch-check
  (bench/latch, about 25 min of CI) is gone.

## Tools

KLayout 0.30 (PCells, the kit's DRC and LVS), ngspice 45 with the kit's models, Icarus Verilog 13, Boost 1.83
(Graph), Eigen 3, CMake, GCC 12 (portable flags only, no host-specific -march); klayout-pex and matplotlib from PyPI into `build/venv`.
No named package was refused by a registry so far.
