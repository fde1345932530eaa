# Stack benches (issue 3, schematic-level proof of the headroom budget)

`make stacks` (after `make size`) builds one ngspice operating-point deck per stack and corner from
`build/sizing/sizes.csv` and `budget.csv` (`stacks.py`), runs them in parallel and writes
`build/sizing/stacks/summary.md`. Stacks: latch with tail, latch without tail, XOR with input follower, data
buffer with output followers, output buffer into 50 ohm. Corners: typ (tt/typ/res_typ, 27 C, VDD),
slow (ss/wcs/res_wcs, 85 C, VDD - 10 %), fast (ff/bcs/res_bcs, 27 C, VDD + 10 %). Tails are biased from a copy
of rg_bias_1. Checks: HBT Vce < 1.6 V, conducting HBT not saturated (Vbc < 0.6 V), nMOS Vgs < 1.65 V,
conducting nMOS saturated, swing = I_tail x R_L(corner) within 10 % (R_L(corner) from an undamaged copy of the load).

`make stacks-damage-check` (in TEST_TARGETS) halves the latch's load resistor and passes only if the swing
check catches it.

`make stacks` also writes `headroom_sim.md` (the per-corner table, rounded: currents to 0.1 mA, voltages to
10 mV, I_tail / design to 0.05), which `make size-update` appends to docs/headroom.md and `size-check` compares.
The XOR bench also fails if its tail current exceeds the factor its lower pair was sized for
(`pair_current_factor` in budget.csv: typ 1.10, slow 1.00, fast 1.40).

## Status
`make stacks-check` is in TEST_TARGETS: all 15 benches pass (about 3 s on 2 cores).

- XOR (was 86-88 % of I_tail x R_L): the lower nMOS pair was sized with eq. (5) and a guessed derating, so at
  0.45 V it left 6-9 % of the tail in the off device (counted twice in the swing). It is now sized from the
  pair bench (bench/ft/pair_sw.cir.in: the pair as in the stack, with body effect), for 99 % steering at the
  capped MOS swing with each corner's tail current: W 19 -> 46 um; swing now 96-99 % of I_tail x R_L.
  The MOS swing stays capped by BVceo (follower Vce 1.37 V simulated).
- Data buffer at the fast corner: passes, but only just (on-HBT Vbc = swing = 0.597 V against 0.6 V). The
  supply-referenced mirror gives 1.45 x the design current there (VDD + 10 %, ff, and the tail's output
  conductance at Vds 2.2 V against the diode's 0.72 V). Not fixed yet, see the report of this change.
