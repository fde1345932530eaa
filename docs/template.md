# The rulegrid CML row template (v2)

Every figure here is a field of `src/tech/technology.hpp` (`Technology`, `CellTemplate`, `CurrentLimits`), the
one technology table of the generator; `rulegrid template` prints them (the checks read that output, never a
second copy). Units are um unless stated.

## Site, size and grids

| item | value | why |
|---|---|---|
| site | `rgCmlSite`, 0.48 x 18.90, CLASS CORE, SYMMETRY Y (`lib/rulegrid_site.lef`, with a VERSION line) | the width equals the kit's CoreSite (0.48): OpenROAD takes it as an additional site on CoreSite rows (`initialize_floorplan -site CoreSite -additional_sites rgCmlSite`, then `detailed_placement`; tried with OpenROAD 26Q2 on a latch + sg13g2_dfrbp_1 block, no DPL-0051) |
| cell width | whole sites: `width <sites>` in the .sym file | rg_latcht_1 138 sites = 66.24, rg_term50_1 91 sites = 43.68 |
| cell height | 18.90 = 5 x 3.78 (the CoreSite row) | CML rows line up with sg13g2_stdcell rows; VDD on top, VSS at the bottom, as the stdcells in R0 |
| internal routing grid | 0.42 pitch in x and y; Metal1 horizontal, Metal2 vertical, Metal3 horizontal; columns x = 0.21 + 0.42 k (k = 0 .. while x <= width - 0.21), rows y = 0.42 k (row 0 and row 45 on the edges) | the kit's 0.42 track; one direction per layer keeps the spacing rules local. The grid is the cell's own: it is not aligned to the block's tracks (below) |
| block tracks | ORFS `platforms/ihp-sg13g2/make_tracks.tcl`: Metal2 x pitch 0.42 offset 0, Metal3 y pitch 0.48 offset 0 (Metal1 0.48/0.48, Metal4 0.42/0.42) | what a block router uses; they divide neither the 0.48 site nor the 3.78 row, so no pin can sit on a track at every placement; pins are shaped to cross one instead |
| boundary | prBoundary (189/4), 0,0 to width,18.90 | as the kit's cells |

## Pins a block router always reaches

A signal pin (`pin <name> input|output Metal2 <column> <row>`) is a bar of `pin_bar_nodes` = 3 grid nodes:
Metal2 from `row` to `row + 2` (0.21 wide, 0.84 between the end nodes, + 0.145 via endcap at each end:
1.13 long). A block reaches a Metal2 pin with a Via2 from a Metal3 track (y pitch 0.48): the via centre may lie
anywhere in the 0.84 between the end nodes, which is more than one Metal3 pitch, so a Metal3 track crosses the
bar wherever the cell sits (any x on the 0.48 site grid, any row, flipped or not). A Metal3 pin is the same bar
along x (3 columns), crossed by a Metal2 track (x pitch 0.42) everywhere.

No obstruction over that access: the router keeps the layer above the bar (Metal3 over a Metal2 pin) free of
every net, the pin's own included, within the wide-metal space, so the LEF has no Metal3 and no Via2 over the
bar; the generator stops with an error naming the pin if any obstruction on the bar's layer, the layer above
or the cut between lies over it.

## Rails and the power band

| item | value | why |
|---|---|---|
| VDD rail | Metal1 from 0.93 inside to 0.22 outside the top edge (17.97 .. 19.12), full width | the kit's cells reach 0.22 outside (their 0.44 rail is centred on the edge); reaching further shorts a stdcell row's signal Metal1 (drawn up to 0.60 from its own edge). Inside, the rail is widened for current: 1.15 um of Metal1 carries 1.15 mA (1 mA/um) |
| VSS rail | Metal1 from 0.22 outside to 0.93 inside the bottom edge (-0.22 .. 0.93) | same |
| rail inner edge | 0.93 | the Metal1 routing rows 1 and 2 were already inside the rail's keep-out (M1.e 0.22); row 3 (the nMOS source bars, 1.26) keeps 0.225 from it |
| power via band | no Metal2/Metal3 within 0.44 of the top and bottom edges (routing rows 0, 1, 44, 45 are not used on Metal2/Metal3) | a block's power via stacks (pdngen on the 0.44 Metal1 followpin) land anywhere on the rails |
| VB bias track | Metal2, 0.21 wide, full width, at row 41 (y = 17.22); a PIN (USE ANALOG) in the LEF | the tail bias on its own horizontal track, never on a rail; every cell carries it (a feed-through where unused); abutting cells join it |

Nothing but the rails reaches past the boundary: no Metal1-Metal3 beyond the left/right edges, none further than
0.22 beyond the top/bottom edges (`make template CELL=x` checks this, the power band, the rail bands and the sub-cell names).

## Current limits (technology table `CurrentLimits`)

From the kit's `libs.doc/doc/SG13G2_os_process_spec.pdf` section 2.15 (11 years at 105 C; `../shared/kit-notes.md`):

| layer | limit |
|---|---|
| Metal1 | 0.36 mA for w 0.16-0.36; 1 mA/um of width above 0.36 |
| Metal2, Metal3, Metal4, Metal5 | 0.6 mA for w 0.2-0.3; 2 mA/um above 0.3 |
| TopMetal1 / TopMetal2 | 15 / 16 mA/um |
| Cont | 0.3 mA per cut |
| Via1 .. Via4 | 0.4 mA per cut |
| TopVia1 / TopVia2 | 1.4 / 10 mA per cut |

## Power recipe for blocks

Cells take VDD and VSS only from their Metal1 rails; a block connects the rails to upper-metal straps.

1. Metal1 followpins 0.44 wide on every row (ORFS `pdn.tcl`: `add_pdn_stripe -layer Metal1 -width 0.44 -followpins`).
   On a CML row the cell's own rail (1.15 per cell side) lies under it; rows are flipped in pairs, so two CML rows
   share one rail of 2.30.
2. Vertical TopMetal1 straps, **4.40 wide at a pitch of at most 22.80** (10 TopMetal1 tracks of 2.28), over CML rows,
   with a via stack Metal1 -> TopMetal1 at every strap/rail crossing (`add_pdn_connect -layers {Metal1 TopMetal1}`);
   TopMetal2 straps and the ring as ORFS's `pdn.tcl`.
3. Why these numbers. A CML row draws j mA per um of row from its VDD rail and returns it to its VSS rail.
   - Crossing: a via stack lies in the 0.44 x W_s crossing of the followpin and the strap. One row of Via1 fits in
     0.44 (0.19 cut + 2 x 0.05 endcap; two rows need 0.62), so a level holds floor((W_s - 0.29) / 0.41) + 1 cuts
     (0.19 cut, 0.22 space): 11 cuts in 4.40, 4.4 mA at 0.4 mA per Via1..Via4 cut (TopVia1: 0.42 cut, 0.42 space,
     5 cuts, 7 mA). A shared rail brings two rows to each crossing: 2 j P <= 4.4 mA.
   - Rail: between two straps a rail carries at most j P / 2 per row; a shared rail (2 x 1.15 wide, two rows):
     j P <= 2.30 mA.
   - Strap: a 4.40 TopMetal1 strap carries 66 mA; it collects j P per row it crosses.
   - With P = 22.80 the recipe holds for j <= min(4.4 / (2 x 22.8), 2.3 / 22.8) = **0.096 mA/um**.
4. The heaviest row built so far: rg_latcht_1 draws 5.3 mA at the fast corner (mos_ff, hbt_bcs, res_bcs, 27 C,
   VDD + 10 %; `make stacks`, docs/headroom.md) over 66.24 um: j = 0.080 mA/um: crossing 2 x 0.080 x 22.8 =
   3.65 mA <= 4.4 (9.1 Via1 cuts of 11), rail 1.82 mA <= 2.30, strap 1.8 mA per row. A cell with a larger
   j needs P <= min(2.2 / j, 2.3 / j) (or wider straps: the crossing grows with W_s, the rail does not).
   rg_term50_1 draws nothing from its own row: its current comes through its pins from the driver (at most the
   driver's tail, into VDD); where a term50 sits, the driver's tail current / 43.68 um sets its j.

## Complete LEF

- Every Metal1-Metal3 shape of a pin's net is a port of that pin: the rails with every tie, ring band and PCell
  terminal metal joined to them (VDD, VSS); the VB track with its wires; a signal pin's bar with its wires,
  stubs and the PCell terminal metal they touch. This follows the kit's cells, whose power pins list their ties.
- Every other Metal1-Metal3 shape (other nets, the PCells' own metal) and every Cont, Via1 and Via2 cut (the
  PCells' own cuts included, taken from the probe's footprints) is an obstruction. Cuts closer than their spacing
  rule are merged into their bounding box (an obstruction covers at least the cut); boxes inside another are dropped.
- GDS sub-cells: the PCell variants become static cells named `<cell>_<pcell>_<n>` (`scripts/place_pcells.py`), so
  merging two cells' GDS never joins different geometry under one name.

Checked on rg_latcht_1 and rg_term50_1: the GDS's Cont, Metal1, Via1, Metal2, Via2 and Metal3 minus the LEF's
PIN + OBS rectangles is empty, and no pin rectangle overlaps an obstruction (a KLayout comparison; the CI check
is `make lef-check`, issue 8 checks).

## Where devices sit (bottom up)

1. VSS rail (Metal1).
2. nMOS row (clock pair, tail source): sources leave downwards (to the VSS rail, or to a Metal1 bar on the first free row), drains upwards past the gate-contact row to a Metal1 bar; a poly bar over the finger ends takes the gate to a contact left of the first drain strip.
3. HBT row: each `npn13G2` in the PCell's p+ ring, which rulegrid contacts (one Cont row, a 0.36 Metal1 band). Rings abut at the 6.30 pitch (15 columns); neighbouring bands are bridged on Metal1 and the row of rings is tied to VSS once, at its left end, so the space under the HBTs stays free for the nMOS row. Collector and base leave through Via1 on their straps and a Metal2 stub (up and down); the emitter plate (Metal2) is reached by Via2 from Metal3.
4. Load resistors (`rppd`, `rsil`): lower contact through Via1 and a Metal2 stub downwards, upper contact tied straight to VDD on Metal1 (crossing under the VB track).
5. VB track (Metal2), VDD rail.

N+ Activ keeps 1.21 from any emitter (npnG2.d.N_Activ): the nMOS row sits below the ring row.

## Area, before and after v2

| cell | v1 (0.42 site) | v2 (0.48 site) |
|---|---|---|
| rg_latcht_1 | 65.94 x 18.90 = 1246.3 um2 | 66.24 x 18.90 = 1251.9 um2 |
| rg_term50_1 | 43.68 x 18.90 = 825.6 um2 | 43.68 x 18.90 = 825.6 um2 |

(SIZE lines of `cells/<c>/<c>.lef` before and after; the device placement did not move.)
