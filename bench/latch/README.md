# Extracted benches of the CML latch (issue 5)

`make latch-check CELL=rg_latcht_1` (in TEST_TARGETS through LATCH_CELLS) runs, on the kpex netlist
(`make pex`, docs/extraction.md) of an LVS-clean layout:

| step | command | what |
|---|---|---|
| prep | `latch.py prep` | sanitised copy of the netlist (`\$N` nets renamed), HBT list, load resistors; a damaged copy with the Q load at m=2 (R/2) |
| char | `make latch-char` | bit pattern, typ + slow, fanout 1 and LATCH_FANOUT (4): supply current, swings, D->Q, CK->Q, rise/fall, largest Vce of every HBT, Q samples |
| bits | `make latch-bits` | the same pattern into `cells/x/x.v` under Icarus (`tb_latch.v`); every sampled bit must equal ngspice's |
| toggle | `make latch-toggle` | two extracted latches as a divide-by-2, clock grid then bisection to 1 GHz |
| octc | `make latch-octc` | ngspice op of the extracted DUT -> eq. (7) of the reference paper, beside the simulated delay |
| datasheet | `make datasheet` | `cells/x/datasheet.md` (committed), `build/latch/x/layout.png`, `waveforms.png` |

Everything is read, not written in: devices and pins from the extracted netlist and the CDL, supply, swings,
VB reference, follower sizes from `make size` (build/sizing/sizes.csv, budget.csv).

**Setting.** VDD from the budget (slow: -10 %); VB from a copy of rg_bias_1 (reference resistor + diode nMOS),
so the tail current follows the corner as on chip. D/DN come from a second extracted instance held transparent
(a real CML stage: levels and edges), whose inputs are ideal CML sources at the HBT level with 20 ps ramps.
CK/CKN come from CML sources (swing_mos) through the clock followers of rg_dff_1 (npn + tail device at VB),
i.e. one Vbe lower, with fast pulse edges (slow sines make CML self-oscillate). Loads: the D/DN inputs of 1 or
4 extracted instances. Corners: typ (mos_tt, hbt_typ, res_typ, 27 C, VDD) and slow (mos_ss, hbt_wcs, res_wcs,
85 C, VDD - 10 %), each run its own ngspice process, two in parallel (LATCH_JOBS), each with `set num_threads=1`: ngspice's
default uses several threads, and four such processes on 2 cores took over 8 minutes for what takes 1.

**Pattern.** 32 clock periods of 1 ns, CK high in the first half. D changes at T/4 (transparent: Q follows,
D->Q delay) and at 3T/4 (hold: must not reach Q; at the next rising clock it does, CK->Q delay). Q-QN sampled
T/16 before each clock edge; an output within +-25 % of the stated swing of zero counts as 'x' (differs).

**Checks** (exit 3, `FAIL ...` lines): single-ended swing of Q and of QN, and the differential swing, not below
the stated swing (sizes.csv); Vce of every HBT of every extracted instance below 1.6 V (model vce_max) over
every transient (margin to 1.4 V reported); every sampled bit equal to the Verilog model's; a D->Q and a CK->Q
event measured; a toggle rate found. Damaged copies (`latch-damage-x`): the Q load resistor halved in the
extracted netlist must fail the swing check of Q; the Verilog model with inverted outputs must fail the bit
comparison. `datasheet-check-x`: committed datasheet == regenerated within the tolerance stated in it, and a
copy with one figure moved beyond tolerance must be told apart.

**Toggle rate.** Divide-by-2 (master D = slave QN). A clock rate passes when, over 12 periods after 6 of
warm-up, the slave's Q-QN makes exactly one transition per clock period, alternating, the bits sampled once per
period alternate, and every half-cycle reaches 90 % of the stated swing. Grid 2, 5, 10, 20, ... 80 GHz upwards, two
rates at a time, until a rate fails, then bisection to 1 GHz between the last pass and the first fail.

**OCTC.** Two operating points of the extracted DUT: clock fully on with balanced data (HBT gm, cbe+cbex,
cbc+cbcx, Ccs = cbcp, Rb = 1/gx of a data HBT) and balanced clock with switched data (clock-pair gm, cgs+cgsol,
cgd+cgdol, Cdb = cjd, Rg = the PSP gate resistance, fingers summed / in parallel). C_INT = the extracted
capacitors on Q (Q-QN twice). dV and I_tail from the op. No peaking inductors: the 1.6 divisor is 1.
