# The interface cells (issue 12): rg_bufclk_1, rg_bufdat_1, rg_bufo50_1, rg_bias_1, rg_term50_1

Every figure of a cell at typ / slow / fast, with the command that measured it, is in its generated datasheet
(`cells/<c>/datasheet.md`, from `cells/<c>/char.json`: `make char CELL=<c>` on the extracted netlist, kpex 2.5D CC,
ngspice with the kit's corner models). The buffers beside sg13g2_buf_1 / sg13g2_buf_16 (area, current, swing,
FO1 / FO4 delay, highest PRBS7 data rate, energy per bit): the figure table of README.md (`make figures`). Figures
below target: UNMET.md. This page holds what the issue asks beyond those tables.

## Circuits and what each one drives

| cell | circuit | stated load |
|---|---|---|
| rg_bufclk_1 | HBT pair (2x tail), rppd loads, outputs at the CML level: drives the bases of the DFFs' shared clock emitter followers | 4 rg_dff_1 clock inputs (the reference paper's clock tree; `make cdl-bench-ci` loads it with 4 rg_dff_1 CDLs; the PRBS macros' rg_bufclk_1 tree has fanout 4, docs/prbs.md) |
| rg_bufdat_1 | HBT pair + output emitter followers (MOS-level outputs: they drive clock / select pairs) | 6 clock pairs of rg_latcht_1 (72 gate fingers; the sizing: the 68 of two rg_dff_1) |
| rg_bufo50_1 | HBT pair whose on-chip 50 ohm rppd loads back-terminate the line; the external 50 ohm load (to VDD, as rg_term50_1 at the far end) sits in parallel: swing = I_tail x 25 ohm | the external 50 ohm |
| rg_bias_1 | PTAT reference (dVbe over rppd) mirrored into the nMOS MR whose gate is the VB track of a row; every cell's tail is a copy of MR's finger | a full row: 1024 tail fingers over 2560 um of VB track |
| rg_term50_1 | 50 ohm rppd from each input to VDD | the line |

## rg_bufo50_1 into 50 ohm

- Swing into the external 50 ohm (extracted, `make char CELL=rg_bufo50_1`): 302 mV single-ended typ, 321 mV slow,
  312 mV fast, stated 300 mV. The tail (84 fingers, 12.0 mA at typ) is sized 1.05 x above the stated swing
  (docs/sizing.md), after the 80-finger tail gave 288 mV.
- Output resistance (schematic, hand CDL, `python3 bench/cdl/cdl_bench.py --bias-cdl cells/rg_bias_1/rg_bias_1.cdl
  --cell rg_bufo50_1`, as `make cdl-bench-ci` runs it): 50.6 / 55.8 / 45.8 ohm typ / slow / fast; the damaged copy
  with its back-termination cut is caught there (`cdl-bench-ci-damage`: output resistance).
- Largest collector current per emitter at fast: 3.27 mA against ICMAX 3.5 mA (same bench).
- Eye into the external 50 ohm on PRBS7 (`make eye CELL=rg_bufo50_1`, bench/eye/eye.py; ideal CML input source with
  0-100 % ramps of half a bit, at most 20 ps, an optimistic driver at the highest rates): at 25 Gb/s the
  opening is 603 mV typ (101 %) and 637 mV slow (106 %) of the 600 mV stated differential swing. Highest rate with
  an opening >= 90 %: typ 95 Gb/s (every grid rate 5-80 passes; `python3 bench/eye/eye.py --cell rg_bufo50_1
  --corner typ --rates 90 95 100 110 120`: 90 and 95 pass with 543 / 545 mV, 100 fails with 534 mV), slow 60 Gb/s
  (541 mV; 61 and 62 fail with 536 / 532 mV). `make eye CELL=rg_bufo50_1`: 490 s for both corners. The
  characterizer's PRBS7 sweep (its datasheet) counts bits against the model as well and reads 112 / 119 Gb/s.
- PNGs under build/eye/ (not committed): rg_bufo50_1_typ_25G.png, rg_bufo50_1_typ_90G.png, rg_bufo50_1_slow_60G.png
  (`make eye-png CELL=rg_bufo50_1 RATE=25 CORNER=typ`, `RATE=90 CORNER=typ`, `RATE=60 CORNER=slow`).

## rg_bias_1

The datasheet's row bench (`make char CELL=rg_bias_1`): one bias cell at one end of 2560 um of VB track loaded with
1024 one-finger tails: VB drop to the far end 8 / 5 / 22 uV (typ / slow / fast), far-end tail current within 0.1 %
of the near end, VB output resistance 169 / 268 / 126 ohm, start-up within 37 ns. Cells one bias cell serves and the
tail current over VDD +- 10 % at each corner: its datasheet. Corner spread of the tails: within +- 7.6 % of the
midpoint the sizing counts them at (`make bias`, bench/bias/README.md); typ sits 3.4 % below it (UNMET.md).

## rg_term50_1

Resistance to VDD with the pin at VDD - 0.3 V (extracted, `make char CELL=rg_term50_1`): 50.5 / 55.6 / 45.8 ohm,
stated 50 ohm +- 20 %.

## The kit's buffers (for comparison)

sg13g2_buf_1 7.26 um2, sg13g2_buf_16 45.36 um2 (`sg13g2_stdcell_typ_1p20V_25C.lib`): rail-to-rail 1.2 V CMOS cells
characterized into capacitive loads only; their Liberty states no 50 ohm figure and no static current beyond
leakage. Their delays at our cells' FO1 / FO4 loads are in the README figure table (`make figures`).
