# `make block`: the cells in a block, as a block designer builds it

`block/` holds a plain OpenROAD flow (no ORFS makefiles) that uses ORFS's ihp-sg13g2 platform files where
they lie (`$FLOW_HOME/platforms/ihp-sg13g2`: tech LEF, stdcell LEF/GDS/CDL, `make_tracks.tcl`, `sg13g2.lyt`,
`sg13g2.map`) and the rulegrid cells' own views (`build/cells/<c>/<c>.{lef,gds}`, `cells/<c>/<c>.cdl`, the site
LEF from `rulegrid template --lef`).

| step | code | what |
|---|---|---|
| lef-check | `scripts/lefcheck/lefcheck.py` | every rulegrid LEF in the block (docs/lef-check.md); part of the verdict |
| netlist | `block/make_block.py` | Verilog from lists: a ring of `BLOCK_RING` (default `rg_latcht_1:4`; D/DN from the previous Q/QN, clocks swapped on every second one), one instance of each cell in `BLOCK_CELLS` (default: every other cell of the kit, i.e. every `cells/<c>/<c>.sym` but the ring cell) and of each `BLOCK_STDCELLS` (default `sg13g2_dfrbp_1 sg13g2_inv_1 sg13g2_nand2_1 sg13g2_buf_1`); every other pin becomes a port, VB a shared port (an output when a cell's LEF says its VB is DIRECTION OUTPUT, i.e. rg_bias_1 is in the block: the block exports the bias it makes; an input otherwise) |
| floorplan | `block/block.tcl` | `initialize_floorplan -site CoreSite -additional_sites rgCmlSite`; the CoreSite rows in the CML band are removed and CML rows put on the same grid: 2 CoreSite rows, 2 CML rows (the first upright, VSS on the CoreSite row's VSS edge), 2 CoreSite rows (`BLOCK_ROWS`) |
| place | | `place_pins`, `global_placement` (one thread), `detailed_placement`, `check_placement`; fillers (sg13g2_fill_1/2) in the CoreSite rows only |
| power | | Metal1 followpins (0.44) on every row of both sites, TopMetal1 straps (2.2 um every 40.32 um), vias Metal1-TopMetal1 (ORFS's ihp recipe without the ring) |
| route | | `global_route`, `detailed_route` on Metal2-Metal5, ORFS tracks (`make_tracks.tcl`) |
| merge | `block/merge.py` | DEF + every GDS (KLayout, as ORFS's def2stream); fails when a sub-cell name of one GDS is defined by another (KLayout would join different geometry under one name), on empty or orphan cells |
| DRC | `scripts/checks/drc.py` | the kit's `run_drc.py --no_density --mp=1` (all rule tables in one KLayout process, the maximal deck included): 0 items |
| LVS | `block/v2cdl.py`, `scripts/checks/lvs.py` | reference netlist from the routed Verilog (`write_verilog`) + the cells' hand CDLs + the platform's stdcell CDL (by `.INCLUDE`, not copied); the kit's `run_lvs.py --run_mode=deep`, decided on its log |

Every cell of the kit is in the block: a cell joins by having a symbolic source (`cells/<c>/<c>.sym`; its LEF, GDS and
CDL are found by name). A listed cell that does not build makes `make block` fail (its GDS/LEF prerequisite fails);
it is never dropped from the list. A subset can still be tried by hand: `make block BLOCK_CELLS="rg_term50_1 rg_xor2_1"`. `block/run_block.sh` runs the steps and writes `build/block/summary.txt`.

**Damaged copy** (`make block-damage`): the first ring cell's LEF with one OBS shape deleted
(`scripts/lefcheck/lef_damage.py`). The block check fails at its lef-check step; `BLOCK_DAMAGE_FULL=1` also runs
the whole flow on the damaged LEF to see whether DRC/LVS/merge catch it on their own.

## Measured

- Template v1 cells (before issue 8): `initialize_floorplan` accepts the 0.42 site, `detailed_placement` stops with
  DPL-0051 (CoreSite=480 != rgCmlSite=420); lef-check fails on both cells; the merge reports the `rppd` sub-cell
  defined by both cells' GDS. With the v1 LEFs patched to 0.48 widths (a developer's trial in build/, never used
  by the target) the flow routed, and the kit DRC found 9 items (M2.a 4, M2.b 5: wrong-way jogs at off-track pins).
- Template v2 cells (main at 245a59f): `make block` PASS: 0 detailed-route violations, merge ok, kit DRC 0 items,
  LVS "Netlists match" (build/block/summary.txt). 504 s in all with the machine at load average ~26 (OpenROAD
  257 s, of which detailed_route's pin access 3 min 49 s for 13 unique instance patterns; DRC 235 s; LVS ~30 s).
- `make block-damage BLOCK_DAMAGE_FULL=1` (rg_latcht_1's Metal3 OBS 24.845 1.155 41.515 1.365 deleted): caught by
  lef-check (3.501 um2 of Metal3 hidden); the flow on the damaged LEF still routed with 0 violations, DRC clean,
  LVS match: the router happened not to cross that strip, so DRC/LVS alone do not catch every hidden shape.
  That is why lef-check is part of the block's verdict.
- OpenROAD's pin access is the block's cost, and it grows with the LEF ports: one rg_dff_1 (its LEF: 237 PIN
  rectangles, whole pin nets as ports, 2209 OBS rectangles) plus one inverter took 553 s of `pin_access` alone
  (`taskset -c 0,1`, load ~20); the 4-latch block with rg_dff_1 listed did not reach detailed routing in 27 min
  (stopped). The same cell with each signal port cut down to the shape under its pin label (the 3-node pin bar)
  and the rest of the pin net as OBS (`scripts/lefcheck/lef_slim_ports.py`, an experiment) passes lef-check and
  takes 69 s. Removing the 1292 Cont OBS rectangles changed nothing (617 s). Hence the default block lists
  rg_term50_1 only (superseded below: the generator now writes bar-only ports).
- Main at 09:08 (cells routed for their budgets): `make block` routes with 0 violations and LVS matches, but the kit
  DRC finds 1 item, M2.b inside rg_latcht_1 (edge pair x 46.515 / 46.705, y 13.2-14.1 in the cell); `make drc
  CELL=rg_latcht_1` on its own finds the same one (98 s). The block check fails, rightly, until the cell is fixed.

## Every cell in the block (branch checks, 10:00-10:30)

- **LEF ports are pin bars** (lead's decision): `rulegrid cell` writes each signal PIN's PORT as its drawn pin bar only
  (`split_pin_port` in src/writers/lef_writer.cpp, unit test in tests/unit/test_lef_writer.cpp); the rest of the pin
  net's metal (wires, stubs, device straps) is OBS, with the bar cut out of it so that no OBS lies over the bar. Power,
  ground and the VB track keep whole-net ports. lef-check passes and its damaged copy is caught on all 11 cells that
  build (`make lef-check-<c> lef-check-damage-<c>`); rg_dff_1's PIN rectangles 222 -> 173 (the rest are rail/VB ports).
- **Block = every cell**: ring `rg_latcht_1:4`, one each of rg_and2_1 rg_bias_1 rg_bufclk_1 rg_bufdat_1 rg_bufo50_1
  rg_dff_1 rg_latcht_2 rg_mux2_1 rg_sel2_1 rg_term50_1 rg_xor2_1, stdcells sg13g2_dfrbp_1/inv_1/nand2_1/buf_1 in
  CoreSite rows below and above. rg_dff_2 has no `.sym` yet (it joins when one lands); rg_latch_1 joined with its layout (branch latch1).
- **rg_bias_1 does not build** (`rulegrid cell`: "current budget not met by the device terminals"), so `make block`
  FAILS on main today, by design: it lists the cell. Every other cell was measured without it:
  `taskset -c 0,1 make block BLOCK_CELLS="<the 10 other cells>"` (machine load ~12, 18 instances, 3051 with fillers):

  | step | 2-core time |
  |---|---|
  | lef-check of the 12 rulegrid LEFs | ~30 s |
  | OpenROAD (floorplan, place, power, global + detailed route: 0 violations) | 283 s |
  | merge (DEF + every GDS) | ok |
  | kit DRC `run_drc.py --no_density --mp=1` | 172 s, 0 items |
  | kit LVS `run_lvs.py --run_mode=deep` | ~25 s, "Netlists match" |
  | **total** (`time taskset -c 0,1 make block ...`) | **8 min 28 s** (run_block.sh: 479 s) |

  Before this change the same block took 10 min 58 s (DRC with `--mp=2`: 341 s). The kit's runner with `--mp N`
  starts one KLayout process per rule table (~35), each reading the whole layout; with `--mp=1` it runs every table in
  one process: 117 s on an idle core for the same GDS, same result (0 items). That this mode still catches errors:
  `make block-drc-damage` (block/drc_damage.py: a 0.10 um Metal1 sliver inside the first ring latch) -> M1.a and M1.d
  items: `taskset -c 0,1 make block-drc-damage BLOCK_CELLS=...` -> "CAUGHT: FAIL 2 violation(s): M1.a=1, M1.d=1"
  (DRC 275 s with the machine loaded, 4 min 36 s in all). Not in CI (one more DRC run).
  Target was < 8 min: 8.5 min is slightly over; OpenROAD (pin access + detailed route on 2 threads) is now the cost.
- `make block-damage` (rg_latcht_1's Metal3 OBS deleted): CAUGHT by lef-check, 3 s.
- The same `--mp=1` saving applies to every kit DRC run of the project (the "~55 s per run whatever the layout size"
  is mostly the per-table process start-up); the DRC sheet (mk/checks.mk) could use it too — not changed here.
- After `git merge main` at 10:22 (generator changes in src/routing from branch template), the same command:
  OpenROAD 147 s (0 violations), LVS match, but kit DRC FAILS with 10 items, all INSIDE cells (lyrdb cell context):
  M2.b rg_bufdat_1/rg_dff_1/rg_mux2_1, M3.b rg_bufdat_1/rg_and2_1/rg_dff_1/rg_mux2_1/rg_xor2_1, M3.e
  rg_bufdat_1/rg_mux2_1. `scripts/checks/drc.py --gds build/cells/rg_and2_1/rg_and2_1.gds --top rg_and2_1 --mp 1` on
  the cell alone: M3.b=1 (20 s). The block check reports them rightly; the fix belongs to the generator. Total
  5 min 28 s on 2 cores (`time taskset -c 0,1 make block ...`, load ~7; run_block.sh 317 s).
