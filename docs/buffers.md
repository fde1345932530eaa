# The interface cells (issue 12): figures

Measured on the extracted netlists (kpex 2.5D CC, `make pex`) in ngspice with the kit's models; each figure names
its command. Full tables (NLDM arcs, fast corner, input capacitance) are in each cell's `datasheet.md`.

## Buffers, typ / slow

| figure | rg_bufclk_1 | rg_bufdat_1 | rg_bufo50_1 | command |
|---|---|---|---|---|
| area | 562.5 um2 (29.76 x 18.90) | 1714.6 um2 (90.72 x 18.90) | 1633.0 um2 (86.40 x 18.90) | LEF SIZE |
| supply current (static) | 2.02 / 2.06 mA | 11.10 / 11.36 mA | 11.46 / 11.53 mA | `make char CELL=x` |
| single-ended swing (stated) | 438 / 490 mV (450: UNMET) | 435 / 487 mV (450: UNMET) | 288 / 306 mV into 50 ohm (300: UNMET at typ) | `make char CELL=x` |
| A->Z delay, rising, 15 fF, 15 ps input | 5.8 / 6.8 ps | 9.2 / 11.3 ps | 2.7 / 3.1 ps (and the 50 ohm) | `make char CELL=x` |
| rise time 10-90 %, 15 fF | 16.1 / 18.4 ps | 18.2 / 22.0 ps | 10.9 / 12.1 ps | `make char CELL=x` |
| maximum data rate, PRBS7, eye >= 90 % | 14 / 13 Gb/s | 29 / 27 Gb/s | 100 / 64 Gb/s | `make eye CELL=x` (typ above 80: `bench/eye/eye.py --rates`) |
| load of the rate and eye runs (typ) | 77 fF (4 x own input C) | 61 fF (6 x own input C) | 50 ohm to VDD + 62 fF (own input C) | char bit deck |


Re-sized at 10:30 on sizes.csv (`make cdl-sizes-check` passes): rg_bufclk_1 pair Nx=1, R_L rppd 3.5u/2.665u;
rg_bufdat_1 followers Nx=3, MF 72u/36, R_L rppd 1.5u/2.665u (cell 189 sites); rg_bufo50_1 each side 2 x Nx=2,
tail 4 x 20 fingers, loads 4 x rppd 5u/3.62u. Area, supply and swing of rg_bufclk_1/rg_bufdat_1 above are from
`make char CELL=x` on the re-sized layouts; the delay, rise-time and data-rate rows are from the previous layouts
(Nx=2 / Nx=4, longer loads) and were not re-measured (see the cells' datasheet.md for the new NLDM tables).
rg_bufdat_1 is not kit-DRC clean: `make drc CELL=rg_bufdat_1` gives M2.b, M3.b, M3.e (1 each) at QA's emitter pad.
Both swings miss the stated 450 mV by ~3 % (UNMET.md): rg_bias_1's tail is ~3 % below the sizing's.
rg_bufo50_1 is built on its sized CDL since session 8 (180 sites): each HBT stands over the gap between two tail
quarters, so its base leaves straight down past the tail's drain pads; kit DRC clean (alone and on the DRC sheet),
LVS match, `make em` and `make lef-check` pass, in `make block` (PASS). Its swing misses the stated 300 mV at typ by
4 % (288 mV, UNMET.md): rg_bias_1's tail is below the sizing's. Its figures above are from `make char
CELL=rg_bufo50_1` on that layout (char.json, 16 Dec 13:10, after merging main 23d7b01).

rg_bufo50_1 eye into the external 50 ohm: 25 Gb/s opening 575 mV typ (96 %), 609 mV slow (102 %) of the 600 mV
stated differential swing; maximum rate (opening >= 90 %): typ 100 Gb/s (`make eye` passes every grid rate to 80;
`python3 bench/eye/eye.py --cell rg_bufo50_1 --corner typ --rates 100 101 ... 120`: 100 passes with 545 mV, 101, 102
fail with 534, 532 mV, 103 passes again, 104 and above fail), slow 64 Gb/s (554 mV; 65 fails). PNGs
`build/eye/rg_bufo50_1_{typ,slow}_25G.png`, `build/eye/rg_bufo50_1_typ_100G.png`, `build/eye/rg_bufo50_1_slow_64G.png`
(`make eye-png CELL=rg_bufo50_1 RATE=25 CORNER=typ`, ...).
Inputs of the eye runs are ideal CML sources with 0-100 % ramps of half a bit (at most 20 ps): an optimistic
driver at the highest rates.

Fanouts stated: rg_bufclk_1 drives 4 rg_dff_1 clock inputs (the reference paper's clock tree; the CDL bench loads it
with 4 rg_dff_1 CDLs: `make cdl-bench-ci CDL_BENCH_ARGS_rg_bufclk_1="--fanout 4"`), rg_bufdat_1 6 clock pairs of
rg_latcht_1 (72 gate fingers; sizing: the 68 of two rg_dff_1). rg_bufo50_1: 288 mV (typ, extracted, `make char`)
single-ended into the external 50 ohm; output resistance 50.5 ohm typ, 55.6 slow, 45.8 fast (schematic, `make
cdl-bench-ci`; not re-run in session 8).

rg_bufo50_1 beside sg13g2_buf_1 / sg13g2_buf_16: the README figure table (`make figures`, the .desc's kit_nearest;
ours into the 50 ohm plus FO1 / FO4 of its own input C): typ area 1633.0 vs 7.3 / 45.4 um2, A->Z delay FO1 3.2 ps,
FO4 3.6 ps vs buf_16 62.6 / 72.2 ps, 34.94 mW static vs 1.39 nW leakage; slow 4.1 / 4.1 ps vs 92.2 / 106.4 ps.
(The kit's buffers are rail-to-rail 1.2 V CMOS cells characterized into capacitive loads only; their Liberty
states no 50 ohm figure.)

## The kit's buffers (Liberty `sg13g2_stdcell_typ_1p20V_25C.lib` / `slow_1p08V_125C.lib`, for comparison)

| cell | area | delay (cell_rise, 18.6 ps input, smallest load) | delay at 23 fF (buf_1) / 374 fF (buf_16) |
|---|---|---|---|
| sg13g2_buf_1 | 7.26 um2 | 49.7 / 74.4 ps (1 fF) | 115 / 177 ps |
| sg13g2_buf_16 | 45.36 um2 | 56.0 / 83.1 ps (1 fF) | 130 / 198 ps |

(read from the kit's Liberty tables by a script, first row of cell_rise; CMOS rail-to-rail at 1.2 V, no static current.)

## rg_bias_1

Layout of design's hand CDL: kit DRC clean, LVS match, template check and lef-check pass on the template without
current budgets. With budgets (`make cell CELL=rg_bias_1` on main) it stops: RO (rppd w=1u) carries 1.60 mA at the
fast corner; its 1 um head holds 2 Via1 cuts (0.8 mA) and a 0.96 um Metal1 tie.
