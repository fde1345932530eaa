# fT, tail-device and sheet-resistance benches (issue 3)

`make ft` (from nothing: `rm -rf build/ft && make -j2 ft`) runs nine ngspice processes, one per device and
corner, in parallel under make -j (never `num_threads`), then `extract.py` reads the sweeps and `plot.py`
(build/venv matplotlib) draws one PNG per device. Everything is written to `build/ft/results/`;
`make ft-update` copies the tables the sizing reads into `bench/ft/results/` (committed), `make ft-check`
(in TEST_TARGETS) verifies the committed tables equal a fresh run.

## Method
- **fT = |h21(f0)| x f0**, h21 = i_out / i_in with the input driven by an AC voltage and the output AC-shorted by
  a DC source (h21 = y21/y11). f0 = 1 GHz for the nMOS, 10 GHz for the HBT: well below fT, and for the HBT above
  fT/beta, so |h21| falls at -20 dB/dec there. One `op` + one-point `ac` per bias point in a `.control` loop.
- **sg13_lv_nmos** (`nmos_ft.cir.in`): W = 2 x 1 um fingers, L = 0.13 um (the clock pair's finger),
  Vds = Vgs (the clock-pair drain sits one data-HBT Vbe below the data level and the gate one follower Vbe below
  it), Vsb = 0. Vgs 0.300-1.650 V in 5 mV steps. Density = Id / W in mA/um.
- **npn13G2** (`hbt_ft.cir.in`): Nx = 1 and Nx = 4, Vce = Vbe (Vcb = 0, the data pair's collector sits at its
  base's CML level), self-heating on. Vbe 0.700-1.100 V in 2 mV steps. Density per emitter and per um2 of the
  drawn emitter 0.07 x 0.9 um2 (the model scales with Nx only).
- **Corners**: typ = mos_tt / hbt_typ at 27 C; slow = mos_ss / hbt_wcs at 85 C.
- **Peak**: the largest fT point, refined by a least-squares parabola in ln(I) through the 5 points around it.
  **The bench fails if the maximum is the first or last sweep point** (`make ft-damage-check` runs a sweep
  stopped at 1.0 V and passes only if that is caught).
- **Tail device** (`tail_dc.cir.in`): L = 0.5 um, Id(Vds) for Vgs 0.40-1.00 V; knee = the smallest Vds where
  dId/dVds is down to 3x its value at Vds = 1 V.
- **Sheet resistance** (`res_sheet.cir.in`): rppd and rsil, w = 0.5/1/2 um, l = 2-16 um, 10 uA forced;
  R = Rs l / w + Rend fitted per width (fails if not linear within 1 %).
- **nMOS pair switching** (`pair_sw.cir.in`, runs pair_typ/slow/fast = mos_tt 27 C, mos_ss 85 C, mos_ff 27 C): two
  devices of 2 x 1 um, L = 0.13 um, drains at 2.1 V, gates at 1.85 V +/- vx/2, common source on an ideal tail
  current (body effect as in the XOR/AND stack). For pair densities 0.01-0.30 mA/um the 99 % steering voltage
  goes to `mos_pair.csv`; `rulegrid size` sizes the non-regenerative pairs (XOR/AND, selectors) from it.
- **Rounding (determinism)**: densities to 3 significant digits, fT to 0.1 GHz, voltages to 1 mV, resistances to
  0.1 ohm; plain Python, no NumPy. Repeated runs on this machine give identical tables.

## Results (bench/ft/results/, typ / slow)
- `peak_ft.csv`: sg13_lv_nmos 0.640 / 0.475 mA/um (fT 87.9 / 66.5 GHz); npn13G2 2.57 / 2.24 mA per emitter =
  40.8 / 35.6 mA/um2 (fT 342.9 / 251.5 GHz).
- `hbt_scaling.csv`: Nx = 4 peaks at 2.53 / 2.19 mA per emitter, within 2 % of Nx = 1: the density scales.
- `levels.csv` (Vt, Vgs at half peak, switching swings, Vbe), `tail_dc.csv`, `sheet_res.csv`
  (rppd 256.9 ohm/sq, rsil 6.9 ohm/sq at w = 1 um, res_typ).
- The nMOS peak is very flat (fT within 10 % of the peak from about 0.3 mA/um up) and sits at Vgs = 1.45 V.

## Wall time
`rm -rf build/ft && /usr/bin/time make -j2 ft`: **3.5 s** (of which the plots about 2 s), on this machine.
