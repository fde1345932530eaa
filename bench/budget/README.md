# Current budget of a cell (issue 9)

The .desc reader and the ngspice runner are bench/common/cellkit.py's (Desc, ngspice), shared with bench/char.

`make build/cells/<c>/<c>.budget` (or `make budget` for every cell with a `.cdl` and a `.desc`) simulates the
cell's HAND CDL with the kit's models at the **fast corner** (mos_ff, hbt_bcs, res_bcs, **27 C**, VDD + 10 %;
VDD from `rulegrid size` budget.csv) and writes `<net> <mA>` for every net of the CDL (VDD, VSS, VB and
internal nets included): the largest |average current| of any device terminal on that net over every static
input state. Comment lines (`#`) above say how it was made and give, per net, which terminal and state set the
value, the largest total current of each supply pin, the largest HBT current per emitter and the smallest
output swing.

- Inputs at the levels of `cells/<c>/<c>.desc`: `hbt` pins high = VDD, low = VDD - swing (ideal sources);
  `follower` pins through one emitter follower of the kit (npn13G2 Nx and current of the _1 DFF clock follower,
  budget.csv `follower_drive_*`). A pin's own `swing_mV` overrides the cell's (clock pins: the MOS swing).
- States: every combination of the differential inputs; latches and DFFs also with both stored values (preload
  with the clock toggled, then the state held).
- VB from rg_bias_1's hand CDL (`cells/rg_bias_1/rg_bias_1.cdl`).
- A state's current is the terminal current averaged over the settled second half of a 1 ns hold (a transient
  of piecewise-constant inputs; this equals the state's DC operating point, and lets a latch hold the value it
  was given instead of settling at its balanced DC point). Every device terminal has a 0 V sense source.
- One ngspice process per cell, one thread.

Checks (`--check`; `make budget-check`): every differential output swings at least the HBT pair's measured
switching swing (levels.csv `hbt_switch_swing`, worst corner) in every state; no HBT carries more than ICMAX per
emitter (budget.csv). Damaged copies: `budget-damage-check` (rg_latcht_1 with both loads twice as wide: swing
143 mV < 235 mV, caught) and `budget-icmax-damage-check` (rg_latcht_2 with twice the tail fingers: 3.82 mA per
emitter > 3.5 mA, caught). `cdl-sizes-check` (`cdl_sizes.py`): every hand CDL carries the sizes of sizes.csv: a cell
without a mapping or a device no rule maps is a FAIL; a device split into parallel parts (rg_bufo50_1's quarters,
rg_dff_2's follower halves) must sum to the sized value. Damaged copies caught: a changed finger count, a split
that no longer sums, a device without a rule, a cell without a mapping.

Wall time on 2 cores (`taskset -c 0,1 make -j2 budget-check budget-damage-check budget-icmax-damage-check`): 13 s.
