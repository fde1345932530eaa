# `make lef-check CELL=x`: does the LEF tell a block router the truth?

`scripts/lefcheck/lefcheck.py` compares `build/cells/x/x.lef` with `build/cells/x/x.gds` and with what a
block will use: ORFS's ihp-sg13g2 platform where it lies (`$FLOW_HOME/platforms/ihp-sg13g2`: tech LEF,
stdcell LEF for CoreSite, `make_tracks.tcl`) and the kit's sg13g2_stdcell GDS.

| check | holds when | why |
|---|---|---|
| cover | every Metal1-Metal3 shape and every Via1/Via2 cut of the GDS (whole hierarchy, PCells included) lies under a PIN or OBS shape of the same LEF layer; every PIN shape is metal in the GDS | the router runs over hidden metal (issue 8: three nets over the hidden VB strap) |
| tracks | every signal pin is reached on the block's tracks in every placement: each orientation SYMMETRY allows (N, FS, FN, S), each x offset k x site width and each y offset j x CoreSite height (3.78), modulo the track pitches (Metal2 x 0.42, Metal3 y 0.48, Metal1 y 0.48, offsets 0; the core origin on a track, as `block/block.tcl` puts it) | the ORFS tracks do not divide the 0.48 site or the 3.78 row: a pin must be shaped to be crossed wherever the cell sits |
| | reached: a track of the pin's own layer (preferred direction from the tech LEF) runs inside a pin shape, half a wire width from its edges; or a track of the layer above crosses a pin shape there and no OBS of that layer or of the cut between covers the whole crossing | |
| obs | no OBS of a pin's layer overlaps a pin shape | an OBS over the pin blocks a via straight onto it |
| overhang | every Metal1-Metal3 shape stays within the boundary enlarged by the kit cells' own overhang, measured on sg13g2_stdcell (Metal1 beyond prBoundary: 0.22 in y, 0.005 in x) | a rail reaching further shorts the neighbouring row's signals; neither DRC nor the router sees it |
| site | LEF SIZE = GDS prBoundary; width in whole sites; the site as wide as CoreSite; height in whole CoreSite heights | OpenROAD's hybrid rows refuse other site widths (DPL-0051) |

Damaged copy: `scripts/lefcheck/lef_damage.py` deletes one OBS rectangle (the largest on Metal2/Metal3, the
block router's layers, else on Metal1, whose removal leaves GDS metal uncovered); when no OBS rectangle hides anything, a PIN
PORT rectangle in the same order; when none does either, it exits 2 and the damage check fails). Signal pins' ports
are their pin bars only since the LEF writer's bar-only ports (docs/block.md), the rest of the pin net being OBS. `make lef-check-damage CELL=x` (cells) and `make lef-check-case`
(the hand-made `tests/cases/lefcheck/`: `lc_case.py` draws the GDS, `lc_case.lef` is its hand-written LEF).
Second damaged copy of every cell with a signal pin (`lef_damage.py --pin-move`, in `make lef-check-damage CELL=x`):
the first signal pin's first PORT rectangle moved by whole 0.42 um pitches to the nearest place where it is not all
metal of its layer; the cover check must report it ("PIN ... is not all metal in the GDS"). rg_bias_1 has no signal
pin (VB, VDD, VSS) and says so.

Today (before template v2): rg_latcht_1 fails 21 ways (56.6 um2 of Metal1, the VB Metal2 strap and every
Via1/Via2 cut hidden; pins under OBS; pins on no track; the 1.26 um rails reach 0.63 outside; site 0.42),
rg_term50_1 10 ways (266 um2 of Metal1 hidden).
