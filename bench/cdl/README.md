# Schematic-level bench of a cell's hand CDL (issue 11, phase A)

The .desc reader, CDL line joining, the ngspice runner and the Verilog compile are bench/common/cellkit.py's
(Desc, logical_lines, ngspice, iverilog), shared with bench/char and bench/budget.

`make cdl-bench CELL=x` (after `make size`) simulates `cells/x/x.cdl` in ngspice with the kit's models at
typ (mos_tt, hbt_typ, res_typ, 27 C, VDD), slow (mos_ss, hbt_wcs, res_wcs, 85 C, VDD - 10 %) and fast
(mos_ff, hbt_bcs, res_bcs, 27 C, VDD + 10 %), one ngspice process per corner (`CDL_BENCH_JOBS`, default 3).
It is the same code for every cell: pins, levels, input swings (`swing_mV` of an input pin), the clock and the
stated output swing come from `cells/x/x.desc`; function from `cells/x/x.v`; supply, VB reference copy,
`vce_limit` and `icmax_ma` from `build/sizing/budget.csv` / `sizes.csv`; the HBT switching swing from
`bench/ft/results/levels.csv`. Details and the exact checks are in the docstring of `cdl_bench.py`.

Setting: ideal CML sources with 20 ps ramps, clock period 200 ps (a function check, not a speed figure), data
changing at T/4 and 3T/4 from a fixed seed, each output loaded by one 1x HBT pair (FO1). Samples T/16 before
each clock edge; the same events drive the Verilog model under Icarus; samples after 2 periods compared.

Checks (exit 3): sampled bits equal to the Verilog model; single-ended swing >= 90 % of the stated swing at
typ and >= the slow HBT switching swing at slow and fast; every HBT Vce < vce_limit over the transient; every
HBT's collector current averaged over each half clock period <= icmax_ma x Nx (the kit's ICMAX per emitter).
Results: `build/cdlbench/x/result.json`, decks and `out.dat` per corner.

Loads from the .desc: `load_ohm` (a resistor to VDD on each output: an off-chip load), or `load: {cell, pin}`
(FANOUT instances of that cell's hand CDL on the output pair, its other inputs static); without either, 1x HBT
pairs. `back_termination_ohm` (+ `tolerance_pct`, with `load_ohm`): a second run per corner into load_ohm / 2;
the output resistance from the two swings must be within the stated tolerance.

CI (`make cdl-bench-ci`, `make cdl-bench-ci-damage`, both in TEST_TARGETS): the buffers rg_bufdat_1, rg_bufclk_1
(FO1 of their stated loads) and rg_bufo50_1 (into 50 ohm, output resistance); damaged: rg_bufo50_1 with its
back-termination cut (`--damage cut-termination`, output-resistance check) and rg_bufdat_1 with its outputs
swapped (`--damage swap-outputs`, bits). 97 s on 2 cores (`taskset -c 0,1 make -j2 cdl-bench-ci cdl-bench-ci-damage
CDL_BENCH_JOBS=1`). At the stated fanouts (`CDL_BENCH_ARGS_rg_bufdat_1="--fanout 6" CDL_BENCH_ARGS_rg_bufclk_1="--fanout 4"`)
the same run takes 269 s, too long for CI; it passes too (see the cells' datasheets).

`make cdl-bench-damage CELL=x`: the cell's clock pins swapped (sequential cells; cells without a clock: the first
data input's pins swapped) must fail the bit comparison,
one output load resistor halved must fail the swing check; either damage passing is an error.

`make cdl-toggle CELL=x` (flip-flops): the CDL as a divide-by-2 (D/DN fed from QN/Q), a trapezoid clock
(quarter-period ramps), clock grid 10, 20, ... 150 GHz upwards until a rate fails, then bisection to 1 GHz; a
rate passes when over the last 8 of 16 clock periods Q - QN changes sign once per clock period and every output
half cycle reaches 90 % of the stated swing. Schematic only: wiring parasitics are missing, so this is an upper
bound of the extracted figure (the characterizer's). Measured on sizing v2 (`make cdl-toggle`, FO1):
rg_dff_1 typ 48 GHz, slow 43 GHz; rg_dff_2 typ 67 GHz (limited by the swing criterion: the slave's 442 mV typ
swing leaves 404 mV half-cycle peaks against 405 mV needed).
