# Stack benches (issue 3, schematic-level proof of the headroom budget)

`make stacks` (after `make size`) builds one ngspice operating-point deck per stack and corner from
`build/sizing/sizes.csv` and `budget.csv` (`stacks.py`), runs them in parallel and writes
`build/sizing/stacks/summary.md`. Stacks: latch with tail in both drives (rg_latcht_1, rg_latcht_2, clocked
through the followers of rg_dff_1 / rg_dff_2), latch without tail, XOR with input follower, data buffer with
output followers, output buffer into 50 ohm. Corners: typ (tt/typ/res_typ, 27 C, VDD), slow (ss/wcs/res_wcs,
85 C, VDD - 10 %), fast (ff/bcs/res_bcs, 27 C, VDD + 10 %). Tails are biased from rg_bias_1's hand CDL;
multi-finger nMOS are written as one device per finger, as the extraction writes them. Checks (a failure names
the device): HBT Vce < 1.6 V (margin to the 1.4 V minimum in the table), HBT collector current <= ICMAX x Nx,
conducting HBT not saturated (Vbc < 0.6 V), nMOS Vgs < 1.65 V, conducting nMOS saturated, tail current within
+-10 % of the design current, swing = I_tail x R_L(corner) within 10 % (R_L(corner) from an undamaged copy).

`make stacks-damage-check` (in TEST_TARGETS) halves the latch's load resistor and passes only if the swing
check catches it; `make stacks-bias-damage-check` doubles rg_bias_1's reference resistor RA and passes only if
the tail-current check names MT (0.59x).

`make stacks` also writes `headroom_sim.md` (the per-corner table, rounded: currents to 0.1 mA, voltages to
10 mV, I_tail / design to 0.05), which `make size-update` appends to docs/headroom.md and `size-check` compares.
The XOR bench also fails if its tail current exceeds the factor its lower pair was sized for
(`pair_current_factor` in budget.csv: typ 1.10, slow 1.00, fast 1.40).

## Status
`make stacks-check` is in TEST_TARGETS: all 18 benches pass (about 22 s on 2 cores, `taskset -c 0,1 make stacks`).
Tails 0.98-1.07x of design at typ/slow/fast for the latches and XOR, 0.96-1.05x for the buffers (their tails
sit near 2.1 V and are sized from the bias bench at that drain voltage). The latch without tail (its branch
current is the clock device's, set by the clock gate level) spans 0.41-1.67x: its follower now drives a
divider (level-shift R + pull-down R) so that the gate moves with half of the supply change; with a constant
shift current it spanned 0.17-2.2x and saturated its data pair at fast.
