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

## Status
`make stacks-check` is **not** in TEST_TARGETS yet: 11 of 15 benches pass; the XOR stack's swing is 86-88 % of
I_tail x R_L (its lower nMOS pair does not switch fully with the BVceo-capped 0.45 V MOS swing) and the data
buffer at the fast corner saturates its on HBT (Vbc 0.606 V) because the resistor-referenced bias raises the
current 45 % at ff/bcs/VDD + 10 %.
