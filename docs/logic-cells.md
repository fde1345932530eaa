# The logic cells (issue 11) and the two drives (issue 9)

rg_latcht_1, rg_latcht_2, rg_latch_1, rg_dff_1, rg_dff_2, rg_xor2_1, rg_and2_1, rg_sel2_1, rg_mux2_1: the
MOS-HBT cascode CML of the reference paper (docs/reference/000_552d5baa5160c8a2.txt, Figs. 2 and 5, "Selector, XOR,
and AND Gates"), nMOS on the clock / select / lower pair, HBTs on the data pair. Sizes from `make size`
(build/sizing/sizes.csv, docs/sizing.md); `make cdl-sizes-check` (CI) requires every hand CDL to carry them.

Where the figures are, so that none is copied here to go stale:
- every measured figure of a cell, at typ / slow / fast: `cells/<c>/datasheet.md` (generated from
  `cells/<c>/char.json` by `make datasheet CELL=<c>`; `make datasheet-check` in CI);
- the cells beside the kit's nearest cells (area, current, swing, FO1 / FO4 delay, maximum rate, energy per bit):
  the figure table of README.md (`make figures`; `make figures-check` in CI);
- the figures below target: UNMET.md (`make unmet`; printed first by every `make test`).

## Circuits

| cell | circuit | stages (sizing row) |
|---|---|---|
| rg_latcht_1 / _2 | latch with tail source, Fig. 2(a): HBT data and hold pairs on an nMOS clock pair, tail on VB; clock at the follower level (driven by a DFF's or a buffer's followers) | `latch`, drive 1 (~1.09 mA) / drive 2 (~1.91 mA) |
| rg_latch_1 | latch without tail source, Fig. 2(b): the clock pair's sources share one resistor R_T to VSS (no VB) | `latch (no tail)` |
| rg_dff_1 / _2 | master-slave DFF, Fig. 5(a): one shared pair of clock emitter followers (CK -> CKF, CKN -> CKFN) drives both latches; master 1x (0.30 V, drives the slave's HBT pair), slave 2x (0.45 V, drives nMOS inputs through followers); Q takes D at the rising edge of CK | `master (1x)`, `slave (2x)`, `clock followers (shared)` |
| rg_xor2_1 | Z = A xor B: two HBT pairs on A, nMOS pair on B behind the cell's own level-shifting followers QF1/QF2 (the paper: they cannot be shared between gates) | `xor` |
| rg_and2_1 | Z = A and B: the XOR with QA3's collector on Z, so the B-low branch pulls Z low whatever A is | `and` |
| rg_sel2_1 | Z = S ? A : B: HBT pairs on A and B, select pair (nMOS) on S at the follower level | `selector (2x)` |
| rg_mux2_1 | half-rate 2:1 MUX, Fig. 5(b), the PRBS macro's first stage: a latch on A (1x, 0.45 V) and a selector (2x) sharing one pair of clock followers; Z = latched A while CK high, B while CK low | `latch`, `selector (2x)` |

Drives (issue 9): `_1` low power (tail near 1 mA), `_2` fast (near 2 mA, the followers sized for the larger clock
load, docs/sizing.md); the suffix grows with current, as in the kit.

### rg_latch_1: why R_T

The first version (clock sources on VSS, gates from the cell's own followers through a divider) did not hold: 33 of
44 bits at every corner (`make cdl-bench CELL=rg_latch_1` on that CDL). With sources on VSS a branch current is set
only by the VDD-referenced clock level against Vt on this kit's one supply, and a clock-pair drain at VDD - Vbe
(about 2.1 V, 2.4 V at fast) is over the nMOS BVDSS (2.0 V min, SG13G2_os_process_spec section 2.1). With R_T the
pair switches fully on the 450 mV follower-level clock, the current is (V_gate,high - Vgs) / R_T and the swing
follows the rppd ratio R_L / R_T. The price of no current source: the current moves with the supply and the corner
(see its datasheet's three corners).

## Sizing for the stated swing (this session's re-sizing)

Every typ swing of the extracted cells was 1.6-4.0 % under its stated figure (rg_dff_1 443 / 450 mV ... rg_bufo50_1
288 / 300 mV): rg_bias_1 gives 3.4 % less than the midpoint the tails are counted at (bench/bias/README.md) and a
pair steers 99 % of its tail. `rulegrid size` now aims every load (and the 50-ohm buffer's tail) 1.05 x above the
stated swing (`swing_aim_factor` in src/sizing/sizing.hpp). Re-characterized (`make char CELL=x`, extracted, three
corners), every cell meets its stated typ swing, and the dividers gained from the larger swing against the bench's
90 %-of-stated-swing criterion (typ FO1: rg_dff_1 41 -> 44 GHz, rg_latcht_1 40 -> 42, rg_latcht_2 57 -> 60, rg_dff_2
26 -> 52 GHz). The stack benches (`make stacks-check`: Vce, Vgs, knee, ICMAX at typ / slow / fast) pass with it.

## Layout

Template v2 (docs/template.md), routed by rulegrid's grid router for each cell's per-terminal current budget
(bench/budget, docs/em.md). Every cell: kit DRC clean alone, as a 3 x 3 flipped array, beside sg13g2_stdcell rows
and in every ordered abutment pair (CI's DRC sheet, docs/drc-sheet.md); kit LVS match against the hand CDL; template
check; `make em` and `make lef-check`; damaged copies (a spacing below the rule on the sheet; the one contact of a
node cut, two inputs swapped with an inner node cut, clock and data swapped, the cross-coupled pair cut, the VB
track moved onto VDD: each caught by `ci-check-<c>`); rg_dff_1 and rg_dff_2 with their clock phases swapped caught
by the schematic bench (`cdl-bench-ci-damage`); every cell in the OpenROAD block (`make block`, docs/block.md).
Device-area share (devices and their rings over the cell area): README figure table (`make area-share CELL=x`).

Placement notes (the .sym headers say more):
- HBTs of the 2 mA stages stand at a 17-column pitch (Nx=2 rings cannot abut on the 0.42 grid): the ring group is
  bridged across the gaps and tied to VSS once.
- Each load resistor stands over a collector of its own net, the output pin on the resistor's column above it.
- rg_dff_1: the slave loads over their collectors (short Q/QN wires; docs/sizing.md, the slow FO1 < FO4 lesson).
- rg_dff_2 (312.96 um wide): the slave clock pair MSC1/MSC2 stands right of the slave HBTs (their 7-track pads
  blocked the slave bases), so the follower and clock nets carry more wire than the sizing assumed: the hand CDL
  divides at 70 GHz typ / 53 GHz slow (`make cdl-toggle CELL=rg_dff_2`, schematic, FO1), the extracted cell at
  52 GHz typ (UNMET.md). A placement with the clock pair under the slave HBTs is the next step.
- XOR/AND: nMOS row MF1 MB1 MT MF2 MB2 under rings QF1 QA1 QA2 QF2 QA3 QA4, each follower over its current source.
- rg_sel2_1: nMOS row at row 5 (room for the tail node under it), ZN a Metal3 pin.
