# Logic gates of issue 11 built by branch logicb: rg_xor2_1, rg_and2_1, rg_sel2_1

Circuits of the reference paper (docs/reference/000_552d5baa5160c8a2.txt, "Selector, XOR, and AND Gates"): BiCMOS
CML with the HBT pair(s) on top and the nMOS pair below; XOR and AND carry their own emitter followers on the lower
input (the paper: "necessary to step-down the DC voltage level from the top HBT pair to the bottom MOS transistor
pair. They cannot be shared between gates."). Sizes from sizing v2 (`make size`, build/sizing/sizes.csv rows
`rg_xor2_1 xor`, `rg_and2_1 and`, `rg_sel2_1 selector (2x)`; `make cdl-sizes-check` compares the hand CDLs).
Each cell: `cells/<c>/<c>.cdl` (hand-written from the circuit), `.v`, `.desc`, `.sym`, `.lef`, `damage.mk`,
`char.json`, `datasheet.md`.

| cell | circuit | sizes |
|---|---|---|
| rg_xor2_1 | Z = A xor B: two HBT pairs on A/AN (E1: Z = not A, E2: Z = A), nMOS pair on B shifted by followers QF1/QF2 | tail 1.09 mA, R_L 275 ohm, 0.30 V; followers 1.19 mA, Nx=1 |
| rg_and2_1 | Z = A and B: the XOR with QA3's collector on Z, so the E2 branch (B low) pulls Z low whatever A is; the E2 pair (bases A/AN, both collectors on Z) holds E2 at E1's level and gives A and AN equal loads | as rg_xor2_1 |
| rg_sel2_1 | Z = S ? A : B: HBT pairs on A (EA) and B (EB), select pair nMOS on S/SN at the follower level (the MUX's clock followers) | tail 1.91 mA, R_L 157 ohm, 0.30 V, Nx=1 |

Input swings (`.desc` swing_mV): A/AN 300 mV (an HBT pair); B/BN of XOR/AND 450 mV (the MOS swing: through the
followers they switch the nMOS pair); S/SN 450 mV at the follower level.

## Schematic bench of the hand CDL (`make cdl-bench CELL=x`, bench/cdl; typ / slow / fast)

| cell | supply mA | swing Z mV (stated 300) | bits | max HBT Vce V | max Ic per emitter mA (ICMAX 3.5) |
|---|---|---|---|---|---|
| rg_xor2_1 | 3.34 / 3.42 / 3.63 | 290 / 318 / 289 | 44/44 all | 1.334 / 1.308 / 1.323 | 1.23 / 1.26 / 1.33 |
| rg_and2_1 | 3.34 / 3.42 / 3.63 | 293 / 322 / 292 | 44/44 all | 1.334 / 1.308 / 1.323 | 1.23 / 1.26 / 1.33 |
| rg_sel2_1 | 1.87 / 1.89 / 2.04 | 293 / 321 / 292 | 44/44 all | 1.007 / 0.976 / 0.996 | 1.85 / 1.87 / 2.02 |

`make cdl-bench-damage CELL=x`: the first data input's pins swapped (bits differ) and one load halved (swing) are
caught for each cell.

## Layout (template v2, routed for the per-terminal current budget of bench/budget)

| cell | sites | size um | device-area share (`make area-share`) | DRC sheet (solo, 3x3 flipped array, stdcell rows, pairs) | LVS | template | lef-check | damage kinds (ci-check) |
|---|---|---|---|---|---|---|---|---|
| rg_xor2_1 | 86 | 41.28 x 18.90 | 45.6 % | clean | match | pass | pass | all caught |
| rg_and2_1 | 86 | 41.28 x 18.90 | 45.6 % | clean | match | pass | pass | all caught |
| rg_sel2_1 | 83 | 39.84 x 18.90 | 35.3 % | clean | match | pass | pass | all caught |

Placement (see the .sym headers): XOR/AND: nMOS row MF1 MB1 MT MF2 MB2 under rings QF1 QA1 QA2 QF2 QA3 QA4, each
follower over its current source and MF2 left of MB2 (MB2's gate contact is on its left: BFN must not cross E2);
pins away from the followers' collector ties and off the Z/ZN channel over the rings. SEL: nMOS row at row 5 (room
for the tail node under it), ZN's collectors side by side in the middle with RL2 over them, ZN a Metal3 pin (a
Metal2 bar there left ZN's trunk one track wide).

`make em` fails on all three (run on main at 09:00):
- rg_xor2_1 / rg_and2_1: 63 violations, all of them em.py not reading the per-terminal budget lines (43 "NO NET"
  lines for `MB1.D`, ... ) or checking the gate branches of BF/BFN (MB1.G, MB2.G: 0 mA) with the follower's 1.25 mA.
- rg_sel2_1: 39 violations; besides the two kinds above, real ones: each HBT's collector strap (Metal1 1.85 um on
  Nx=1) carries 2.045 mA at the fast corner (needs 2.045 um at 1 mA/um), and RL1's lower head (Metal1 1.28 um) the
  same 2.045 mA. Nx=2 (a 3.7 um strap) would hold it; the sizing (design branch) is being made aware of the access
  capacity per emitter, and the cell follows sizes.csv when it changes.

## Extracted characterization (`make char CELL=x`, kpex 2.5D CC; datasheets in cells/x/datasheet.md)

Every sampled bit equals the Verilog model at typ, slow and fast; HBT Vce at most 1.334 V (xor/and), 1.016 V
(sel). Swing at typ 293-294 mV against the stated 300 mV: on UNMET.md (the tail at typ is 2 % under the sizing's
1.09 / 1.91 mA). Kit comparison: README.md, `make figures`.

Block: `make block BLOCK_CELLS="rg_term50_1 rg_xor2_1 rg_and2_1 rg_sel2_1"` routed (OpenROAD), merged, LVS match;
its one DRC marker (M2.b) lies inside rg_latcht_1.
