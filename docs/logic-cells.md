# Logic cells of issue 11 built by branch logica: rg_dff_1, rg_dff_2, rg_mux2_1, rg_latch_1

Circuits of the reference paper (docs/reference/000_552d5baa5160c8a2.txt, Figs. 2 and 5), sizes from sizing v2
(`make size`, build/sizing/sizes.csv). Each cell: `cells/<c>/<c>.cdl` (hand-written from the circuit),
`<c>.v`, `<c>.desc`, `<c>.sym`, `<c>.lef`, `damage.mk`.

| cell | circuit | sizes |
|---|---|---|
| rg_dff_1 | master-slave DFF, Fig. 5(a): one shared pair of clock emitter followers (CK -> CKF, CKN -> CKFN), master 1x (transparent while CK low), slave 2x (transparent while CK high), latches with tail (Fig. 2(a)) | master 1.09 mA, 0.30 V, Nx=1; slave 1.91 mA, 0.45 V, Nx=1; followers 2.68 mA, Nx=2 |
| rg_dff_2 | the same, fast drive (one shared follower pair, as the paper) | master 1.91 mA; slave 4.09 mA, Nx=2; followers 8.62 mA, Nx=4 |
| rg_mux2_1 | half-rate 2:1 MUX, Fig. 5(b): latch on A (transparent while CK low, 1x, 0.45 V) + selector (the circuit of rg_sel2_1, 2x, 0.30 V), shared clock followers; Z = latched A while CK high, B while CK low | latch 1.09 mA; selector 1.91 mA; followers 1.78 mA, Nx=1 |
| rg_latch_1 | latch without tail source, Fig. 2(b): no tail transistor and no VB; the clock pair's sources share one resistor R_T to VSS, clock at the follower level (as rg_latcht_1) | sizing row rg_latch_1: clock pair and HBTs as rg_latcht_1, R_T 934.8 ohm rppd 2/7.005 (below) |

## Schematic bench of the hand CDL (`make cdl-bench CELL=x`, bench/cdl)

typ / slow / fast (mos_tt/ss/ff, hbt_typ/wcs/bcs, res_typ/wcs/bcs; 27/85/27 C; VDD, -10 %, +10 %), VB from the
rg_bias_1 hand CDL, FO1, 200 ps clock; bits against the Verilog model after 2 periods (44 samples).

| cell | supply mA | swing Q mV (stated) | bits | max HBT Vce V | max Ic per emitter mA (ICMAX 3.5) |
|---|---|---|---|---|---|
| rg_dff_1 | 8.05 / 8.23 / 8.76 | 442 / 489 / 439 (450) | 44/44 all | 1.340 / 1.317 / 1.329 | 1.85 / 1.77 / 2.01 |
| rg_dff_2 | 22.29 / 22.76 / 24.24 | 442 / 489 / 440 (450) | 44/44 all | 1.371 / 1.356 / 1.355 | 2.18 / 2.23 / 2.35 |
| rg_mux2_1 | 6.34 / 6.47 / 6.90 | 293 / 322 / 293 (300) | 44/44 all | 1.362 / 1.343 / 1.347 | 1.89 / 1.93 / 2.03 |
| rg_latch_1 | 1.26 / 0.88 / 1.73 | 347 / 265 / 432 (300) | 44/44 all | 0.998 / 0.948 / 0.994 | 1.24 / 0.88 / 1.67 |

Divide-by-2 of the hand CDL (`make cdl-toggle CELL=x`, FO1; schematic: no wiring parasitics, an upper bound of
the extracted figure): rg_dff_1 typ 48 GHz, slow 43 GHz; rg_dff_2 typ 67 GHz, slow 58 GHz. Both are limited by
the 90 % swing criterion (the slave's typ swing is 442 mV against the stated 450 mV), so the extracted rg_dff_2
will miss the 70 GHz target unless the slave swing or current grows.

**rg_latch_1, first version (clock nMOS sources on VSS, gates from the cell's own followers through a divider)
did not hold**: 33 of 44 bits at every corner. The divider halved the 450 mV clock (235 mV at the gates) and in the
hold phase the data branch kept 0.32 mA against the hold pair's 0.64 mA. The cause is the topology on this kit's one
3.05 V supply: with sources on VSS a branch current is set only by the VDD-referenced clock level against Vt. Without
the divider, the full swing reaches the gates, but then the current and swing follow VDD and the corner: one variant
with two Vbe of shift and a VB current-source pull-down measured 590 / 281 mV swing at typ / slow, 2.97 / 1.55 mA,
gates 1.36 V on at typ and 1.68 V at fast (over the 1.65 V Vgs rating). Every such clock-pair drain also sits at
VDD - Vbe, about 2.1 V (2.4 V at fast), over the nMOS BVDSS of 2.0 V min (SG13G2_os_process_spec section 2.1).

**Fix (what provides the tail in Fig. 2(b))**: in the paper the clock levels of the driving buffer set the
current. Here the clock pair's sources share a resistor R_T to VSS (no current source, no VB, no bias): the pair
switches fully on the 450 mV follower-level clock, the current is (V_gate,high - Vgs) / R_T, and the swing
I x R_L follows the rppd ratio R_L / R_T; the nMOS Vds is 0.95 / 0.94 / 0.95 V at typ / slow / fast (`make stacks`, ED - T). Measured (`make cdl-bench CELL=rg_latch_1`,
hand CDL): 44/44 bits at typ, slow and fast, swing 347 / 265 / 432 mV against >= 270 / 235 / 178 mV. Extracted
(`make char CELL=rg_latch_1`): 64/64 bits, swing 348 / 272 / 436 mV, 1.28 / 0.92 / 1.76 mA, toggle FO1 45 / 35 /
80 GHz (cells/rg_latch_1/datasheet.md). The current still moves with the supply (0.72x at slow, 1.38x at fast):
that is the price of no current source.

## Layout (template v2, routed for the per-terminal current budget of bench/budget)

| cell | sites | size um | device-area share (`make area-share`) | kit DRC | LVS | template | lef-check | damage kinds (ci-check) |
|---|---|---|---|---|---|---|---|---|
| rg_dff_1 | 212 | 101.76 x 18.90 | 37.0 % | clean alone (148 s) and as a 3 x 3 flipped array (67 s) | match | pass | pass | all caught |
| rg_mux2_1 | 204 | 97.92 x 18.90 | 37.4 % | clean alone (62 s) and as a 3 x 3 flipped array (61 s) | match | pass | pass | all caught |
| rg_latch_1 | 120 | 57.60 x 18.90 | 21.5 % | clean alone (227 s) and on the DRC sheet (`make drc-sheet`: solo, array, abutments) | match | pass | pass | all caught (vbtrack by the template check: VB is a feed-through) |
| rg_dff_2 | - | - | - | - | - | - | - | no layout: `rg_dff_2.sym.wip` (one shared follower pair, Nx=4) stops before routing: the slave clock pair MSC1/MSC2 (44 x 1 um fingers, 4.3 mA) gets drain and source Metal2 landing pads closer than 0.24 um (ESD vs TS); the follower sources (116 um, 8.6 mA) draw drain pads up into the HBT row, so the followers sit beside them. Needs 2 um clock fingers in the sizing or nMOS access for short fingers in the generator (UNMET.md) |

What made the budgets routable: HBTs of the 2 mA stages at a 17-column pitch (rings no longer abut; the ring group
is bridged across the gaps), each load resistor over a collector of its own net, the output pin on the
resistor's column above it (a pin elsewhere got a narrow branch that the route check counts with the net's whole
current), data pins outside the HBT row's collector pads. `make em` still fails on every cell (it reads the new
terminal lines of the budget as unknown nets and checks gate contacts against net currents: the checks branch).

Generator additions made for these cells (src/placement/device_access.cpp, unit test in
tests/unit/test_symbolic_reader.cpp): guard rings in one row with gaps between them form one group (Nx=2 rings
cannot abut on the 0.42 grid), tied to VSS once; emitter followers (HBT collector on VDD) tied to the supply rail
through up to three rows of Via1 cuts along the collector strap (widened towards the ring band), a Metal2 plate
and a Metal1 tie widened for the terminal's current within the ring's width.

## Extracted (kpex 2.5D CC, `make pex`) and the characterizer (bench/char)

rg_dff_1, `make char CELL=rg_dff_1` (bits step): 64 of 64 sampled bits equal the Verilog model at typ and at slow,
supply 8.05 mA typ / 8.23 mA slow, largest HBT Vce 1.340 V typ / 1.317 V slow (the clock followers). The CK->Q arc
at slow first failed ("the output did not switch"): the bench's first measured edge captured the value the
operating point already held; bench/char/benches.py now precedes the measured edges with one capture of 0.
Characterized (`make char CELL=rg_dff_1`, 1432 s wall with CHAR_JOBS=3; cells/rg_dff_1/char.json, datasheet.md,
Liberty rows): divide-by-2 highest passing clock FO1 / FO4: typ 33 / 21 GHz, slow 29 / 42 GHz, fast 77 / 67 GHz. The
40 GHz typ target is missed and slow FO1 is worse than slow FO4 (UNMET.md); the limit is the 90 % swing criterion
(the slave delivers 443 mV against the stated 450 mV, itself an UNMET row). Two characterizer fixes were needed for a
flip-flop (bench/char/benches.py): a preset capture before the CK->Q arc, and a toggle rate whose ngspice run gives up
counted as failing instead of ending the run (slow 2 GHz: timestep too small, passes with a 1 ps step limit).
rg_mux2_1: characterized with the characterizer's `mux` kind (bench/char/README.md; `make char CELL=rg_mux2_1`,
2073 s on a loaded machine; cells/rg_mux2_1/char.json, datasheet.md, Liberty rows): 64 of 64 sampled bits equal the
Verilog model at typ, slow and fast; supply 6.34 mA typ / 6.46 mA slow; Z swing 294 mV typ (UNMET: < 300 mV, the
tails' known ~3 % shortfall) / 325 mV slow; CK->Z at FO1 / FO4 15.2 / 17.5 ps (clock rise, A appears) and
14.3 / 16.5 ps (clock fall, B appears) typ; B->Z 3.2 / 5.0 ps; setup / hold of A against the rising clock -4..-6 /
6..8 ps typ; highest data rate (re-timed random data, every bit equal to the model with an eye of >= 90 % of the
stated swing) FO1 / FO4 28 / 22 Gb/s typ (clock 14 / 11 GHz), 36 / 30 Gb/s slow (against the smaller slow stated swing
of `make ft`), 48 / 44 Gb/s fast. At typ the eye criterion sets the limit: the eye is 277 mV at 14 GHz and 260 mV at
15 GHz against 270 mV; at 16 GHz one bit of 32 came out wrong. Largest HBT Vce 1.361 V typ (clock follower).
