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
Metal2 from `row` to `row + 2` (0.84 between the end nodes, + 0.145 via endcap at each end: 1.13 long) and one
block Metal2 track pitch plus a wire wide across (`tech::pin_bar_width`: 0.42 + 0.21 = 0.63).
- Along the bar: a block reaches a Metal2 pin with a Via2 from a Metal3 track (y pitch 0.48); the via centre may lie
  anywhere in the 0.84 between the end nodes, more than one Metal3 pitch, so a Metal3 track crosses the bar wherever
  the cell sits (any x on the 0.48 site grid, any row, flipped or not).
- Across: 0.63 holds a whole Metal2 track (x pitch 0.42) with a via's enclosure wherever the cell sits, so the
  block router also has an access point on its own Metal2 track. With a one-wire-wide bar (0.21) OpenROAD's
  detailed router (26Q2, ORFS tracks, a two-latch + term50 + dfrbp test block) put the Via2 on the nearest Metal2
  track and jogged wrong-way on Metal2 to the pin; with the 0.63 bar it drops the Via2 straight onto the pin.
- A Metal3 pin is the same bar along x (3 columns), 0.48 + 0.21 = 0.69 tall, crossed by a Metal2 track everywhere.
- Pins of a net with a current budget are k tracks wide (below). Two bars closer than the wide-metal space are an
  error naming both pins.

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
2. Vertical TopMetal1 straps, **4.40 wide at a pitch of at most 13.68** (6 TopMetal1 tracks of 2.28), over CML rows,
   with a via stack Metal1 -> TopMetal1 at every strap/rail crossing (`add_pdn_connect -layers {Metal1 TopMetal1}`);
   TopMetal2 straps and the ring as ORFS's `pdn.tcl`.
3. Why these numbers. A CML row draws j mA per um of row from its VDD rail and returns it to its VSS rail.
   - Crossing: a via stack lies in the 0.44 x W_s crossing of the followpin and the strap. One row of Via1 fits in
     0.44 (0.19 cut + 2 x 0.05 endcap; two rows need 0.62), so a level holds floor((W_s - 0.29) / 0.41) + 1 cuts
     (0.19 cut, 0.22 space): 11 cuts in 4.40, 4.4 mA at 0.4 mA per Via1..Via4 cut (TopVia1: 0.42 cut, 0.42 space,
     5 cuts, 7 mA). A shared rail brings two rows to each crossing: 2 j P <= 4.4 mA.
   - Rail: between two straps a rail carries at most j P / 2 per row; a shared rail (2 x 1.15 wide, two rows):
     j P <= 2.30 mA.
   - Strap: a 4.40 TopMetal1 strap carries 66 mA; it collects j P per row it crosses (2.1 mA at j = 0.15).
   - With P = 13.68 the recipe holds for j <= min(4.4 / (2 x 13.68), 2.3 / 13.68) = **0.161 mA/um**.
4. The heaviest rows built so far, from the simulated budgets (`make budget`: fast corner mos_ff/hbt_bcs/res_bcs,
   27 C, VDD + 10 %; `# pin vdd total` of build/cells/<c>/<c>.budget):
   | cell | VDD current | width | j | crossing 2 j P | rail j P |
   |---|---|---|---|---|---|
   | rg_latcht_1 (drive _1, sizing v2) | 1.170 mA | 57.60 | 0.020 mA/um | 0.56 mA <= 4.4 | 0.28 mA <= 2.30 |
   | rg_term50_1 | 6.546 mA (from the driver, through P/N) | 43.68 | 0.150 mA/um | 4.10 mA <= 4.4 | 2.05 mA <= 2.30 |
   A cell with a larger j needs P <= min(2.2 / j, 2.3 / j) for 4.40 straps (or wider straps: the crossing grows
   with W_s, the rail does not). The ORFS default (2.20 straps every 75.6) holds only j <= 0.013 mA/um.
   `rulegrid template` prints `power_strap_width` and `power_strap_pitch` (technology table).
5. A rail inside one cell carries at most j P / 2 per side under this recipe (latch 0.14 mA, term50 1.02 mA), not
   the cell's whole current; `make em` treats the rails as supply terminals fed along their length by this recipe.

## Complete LEF

- Every Metal1-Metal3 shape of a pin's net is a port of that pin: the rails with every tie, ring band and PCell
  terminal metal joined to them (VDD, VSS); the VB track with its wires; a signal pin's bar with its wires,
  stubs and the PCell terminal metal they touch. This follows the kit's cells, whose power pins list their ties.
- Every other Metal1-Metal3 shape (other nets, the PCells' own metal) and every Cont, Via1 and Via2 cut (the
  PCells' own cuts included, taken from the probe's footprints) is an obstruction. Cuts closer than their spacing
  rule are merged into their bounding box (an obstruction covers at least the cut); boxes inside another are dropped.
- Metal obstructions wider than 0.3 um (the kit's wide-metal threshold) are written under
  `LAYER <metal> DESIGNRULEWIDTH <w> ;` with w at least 0.39 (the tech LEF's SPACINGTABLE wide row): OpenROAD's
  detailed router takes an obstruction as a minimum-width wire otherwise, and `make block` found a block wire
  0.235 um from the latch's 1.13 um tail route (M3.e, 0.24). With it, `make block` (4 latches in a ring, term50,
  4 stdcells, CoreSite rows above and below) passes: 0 route violations, kit DRC 0 items, LVS match (602 s).
- GDS sub-cells: the PCell variants become static cells named `<cell>_<pcell>_<n>` (`scripts/place_pcells.py`), so
  merging two cells' GDS never joins different geometry under one name.

Checked on rg_latcht_1 and rg_term50_1: the GDS's Cont, Metal1, Via1, Metal2, Via2 and Metal3 minus the LEF's
PIN + OBS rectangles is empty, and no pin rectangle overlaps an obstruction (a KLayout comparison; the CI check
is `make lef-check`, issue 8 checks).

## Currents: routing for a budget (`rulegrid cell ... --budget <file>`)

The budget file (`<net> <mA>` lines, `#` comments) is written by `bench/budget/budget.py` (mk/budget.mk: the hand
CDL simulated at the fast corner, VDD + 10 %, every static input state; per net the largest average current of any
of its device terminals). mk/cells.mk builds every cell of `BUDGET_CELLS` with its budget. A budget may also hold
`<device>.<terminal> <mA>` lines (the terminal in any case, `MT.d`): one terminal's own largest average current.
A terminal without such a line is sized for its net's budget (a MOS gate on a follower's output net then needs
the follower's current, a resistor's rail tie the cell's whole VDD current: over-sized, and often impossible, so
**bench/budget/budget.py should write a line per terminal**; it computes them already). Wide routes take the
net's budget; a terminal whose own current fits one track and one cut (0.36 mA) is reached by a one-track branch
of its own, joined after the wide trunk that links the other terminals. The arithmetic is in
`src/tech/technology.cpp` (`wide_route_for`), from `CurrentLimits`:

- **Wires:** the smallest odd number of tracks k whose merged wire, (k - 1) x 0.42 + 0.21 wide, carries the budget on
  Metal2 and Metal3 (2 mA/um above 0.3) and whose via checkerboard (next item) carries it too: k = 1 up to 0.4 mA
  (one cut), 3 up to 1.6 (4 cuts), 5 up to 3.78 (wire 1.89), 7 up to 5.46 (2.73), 9 up to 7.14 (3.57), ... 21 up
  to 17.22 (8.61, `kMaxWideTracks`: under half the cell height); more is unroutable: an error naming the net. A net whose k-track wire on Metal1 (1 mA/um) would not carry it
  does not use Metal1. The router (negotiated, `src/routing/grid_router.cpp`) gives such a net a square of k x k
  grid nodes at every node of its route and keeps a ring of one free node around it (the wide-metal space M1.e /
  Mn.e, 0.22 / 0.24, is more than one track gap); the drawn metal covers the squares plus a via endcap.
- **Vias:** at a layer change of a wide net, a cut on every crossing of the square whose column + row is even
  (a checkerboard: floor(k^2 / 2) cuts at least, never two on neighbouring crossings, so no array tighter than
  V1.b1 / Vn.b1). k is also the smallest with floor(k^2 / 2) x 0.4 mA >= budget.
- **Terminals** (`src/placement/device_access.cpp`): above one cut's 0.4 mA a strap or resistor pad gets a row of
  Via1 cuts at 0.41 pitch along its length under a Metal2 landing pad that reaches over a k x k square (moved
  back towards the cut where it would reach the power via band); a resistor head too narrow on Metal1 for the
  budget is widened outwards to the Metal1 width the budget needs; an nMOS drain or source above a Metal1 bar's
  0.36 mA gets a Via1 on every strip under such a pad; a strap with room outwards (an HBT's collector or base strap,
  up to the guard ring band's wide-metal space) gets up to three rows of Via1 cuts on a widened Metal1 strap (Nx=1
  collector: 4 cuts a row, 12 in three rows, 4.8 mA); the HBT emitter plate gets an array of Via2 (at most 3 rows:
  12 cuts on the Nx=1 plate, 4.8 mA) under a Metal3 pad; pins of a wide net are bars k tracks wide; rail ties (the ring row's
  VSS tie as wide as the budget needs) are summed per terminal. A wide square is tested against the very box it
  draws (`wide_square_box`) with the wide-metal space to all other geometry.
- **Same-net gaps:** a wire closer than the spacing rule to a pad or stub of its own net without touching it is
  joined to it (the kit's DRC knows no nets). One-track escapes near terminals cost 1000 times a wide node, so a
  wide detour is taken wherever one exists. A substrate tie rulegrid draws (ptap) is no device of the simulated
  netlist and gets no current from its net's budget.
- **Placement check:** access geometry of different nets (pads, stubs, ties, pin bars) closer than the
  spacing rule on a routing layer (the wide-metal space where one is wider than 0.3 along more than 1 um) is an error
  naming both nets and the place, before routing.
- **Errors, all naming the net:** a budget wider than 21 tracks (8.61 um, 17.2 mA); a device terminal whose strap, pad or plate cannot
  hold the cuts (checked before routing, every such terminal listed); a net the router cannot route with its squares;
  and, after routing, any terminal, pin, wire or via of the net below what passes it. What passes a node of the
  route is bounded as `make em` bounds it on the GDS: remove the node, the rest falls into sides; at most the
  terminal currents of all sides and the node, less the largest part, pass (never more than the net's budget; a
  pin counts as the whole budget). Near a terminal a wide net may run one track wide where its square does not
  fit; a one-track branch to a low-current terminal needs only that terminal's current.
- **Report:** `build/cells/<c>/<c>.current`: per net the budget, tracks, Metal1 use, narrowest wire and what it
  carries, fewest cuts at a via and what they carry, the weakest terminal and what it carries.
- `make budget-route-check` (CI, under 1 s once the cell is built): five damaged budgets derived from the simulated one
  of rg_term50_1 are each caught with their message (P x 3: wider than 21 tracks; VDD x 4: more than the resistor
  ties carry; an unknown net; a terminal line RP.A = 10 x P: more than its cuts carry; a terminal RP does not have).

### Narrowest wire and fewest cuts against the budget

From `build/cells/<c>/<c>.current` (`make cell CELL=<c>`, budgets from `make budget`, with per-terminal lines); "carries"
is the kit's limit for what is drawn. For a wide net the columns are taken where more than one track's current
passes (the trunk); the one-track branches to low-current terminals (the bases on Q/QN, 0.001-0.002 mA) are checked
against their own terminal's current and not listed.

| cell | net | budget | tracks | narrowest wire | carries | fewest cuts | carry | weakest terminal | carries |
|---|---|---|---|---|---|---|---|---|---|
| rg_latcht_1 | Q | 1.169 mA | 3 | 1.05 um | 2.10 mA | 4 | 1.60 mA | QD2.C (4 Via1 on the Nx=1 collector strap) | 1.60 mA |
| rg_latcht_1 | QN | 1.169 mA | 3 | 1.05 um | 2.10 mA | 4 | 1.60 mA | QD1.C | 1.60 mA |
| rg_latcht_1 | ED | 1.162 mA | 3 | 1.05 um | 2.10 mA | 4 | 1.60 mA | MC1.D (6 drain strips, one Via1 each; emitters: 12 Via2, 4.8 mA) | 2.40 mA |
| rg_latcht_1 | EH | 1.161 mA | 3 | 1.05 um | 2.10 mA | 4 | 1.60 mA | MC2.D | 2.40 mA |
| rg_latcht_1 | T | 1.170 mA | 3 | 1.05 um | 2.10 mA | 5 | 2.00 mA | MT.D (4 drain strips) | 1.60 mA |
| rg_latcht_2 | Q | 2.044 mA | 5 | 1.89 um | 3.78 mA | 12 | 4.80 mA | RL1.A (8 Via1 on the head) | 3.20 mA |
| rg_latcht_2 | QN | 2.044 mA | 5 | 1.89 um | 3.78 mA | 12 | 4.80 mA | RL2.A | 3.20 mA |
| rg_latcht_2 | ED | 2.032 mA | 5 | 1.89 um | 3.78 mA | 13 | 5.20 mA | MC1.D (11 drain strips) | 4.40 mA |
| rg_latcht_2 | EH | 2.031 mA | 5 | 1.89 um | 3.78 mA | 12 | 4.80 mA | MC2.D | 4.40 mA |
| rg_latcht_2 | T | 2.047 mA | 5 | 1.89 um | 3.78 mA | 12 | 4.80 mA | MT.D (7 drain strips) | 2.80 mA |
| rg_term50_1 | P | 6.546 mA | 9 | 3.57 um | 7.14 mA | 41 | 16.4 mA | pin P (bar 3.65 wide) | 7.30 mA |
| rg_term50_1 | N | 6.546 mA | 9 | 3.57 um | 7.14 mA | 40 | 16.0 mA | pin N | 7.30 mA |

(HBT collectors of rg_latcht_2 at 2.04 mA: 2 rows of Via1 on the widened Nx=1 strap, 8 cuts, 3.2 mA.) Nets below
0.36 mA (D, DN, CK, CKN, VB) stay one track wide. `make lef-check` passes on all three; the DRC sheet (`make
drc-sheet`: each cell alone, its 3 x 3 flipped array, beside sg13g2_stdcell rows, abutted to and stacked on the
others) is clean. `make em` (which reads the terminal lines too) passes on rg_latcht_1, rg_term50_1 and, since
10:10 on branch template, on rg_latcht_2. Two findings there were settled as follows. (1) The Nx=1 collector straps,
widened on Metal1 to 0.635 um for a second row of Via1 (8 cuts, 3.2 mA, for 2.04 mA): the current comes up through
the device's contacts under the strap and leaves through the Via1 rows on it, so it does not run along the strap;
em now checks PCell metal and the routed pad on it only for the current that runs along them (docs/em.md, "PCell
terminal metal"): 0 mA along these straps, which the Via1 rows cover end to end. (2) One one-track branch (QN, to
QH2's base) ran up a Metal2 column from the trunk's terminal (QH1.C) through the trunk's own 5-track square and out
of it, touching the trunk's pad and Via2 array on the way: a second path beside the trunk, which em rightly bounds
by the trunk's current. The router now lets a thin branch join its net's metal once (src/routing/grid_router.cpp:
no step through the trunk's squares off the tree; once the branch has left the tree (or the pad it starts on), no
step onto the net's pads, within the wide-metal space of the trunk's squares, or next to a tree node along a track; tests/unit/test_router.cpp "A thin branch joins its trunk once" fails on the old
router with `thin node inside the trunk's square: layer 1 (5, 6)`).

Earlier today (the latch of sizing v1: 4.7 mA tail, Nx=1 HBTs, a 16-finger tail) the same build stopped before
routing and named every terminal that could not carry 4.7 mA: the HBT collector straps (4 Via1 cuts, 1.6 mA),
emitter plates (5 Via2, 2.0 mA; the PCell's own emitter Via1: 8 cuts, 3.2 mA), the clock pairs' source pads (no
room below the nMOS row) and the tail's 0.16 um source strips (0.52 mA each). Nx=2 holds 9 collector cuts (3.6 mA),
Nx=3 13 (5.2 mA), Nx=4 18 (7.2 mA) (probed with scripts/probe_pcells.py).

## Where devices sit (rg_latcht_1, bottom up)

1. VSS rail (Metal1).
2. nMOS devices (clock pairs MC1, MC2 and the tail MT), side by side at the left, Activ from row 6: sources leave
   downwards (to the VSS rail, or to a Metal1 bar / a Metal2 landing pad for the budget), drains upwards past the
   gate-contact row; a poly bar over the finger ends takes the gate to a contact left of the first drain strip.
3. HBT row at the right: each `npn13G2` in the PCell's p+ ring, which rulegrid contacts (one Cont row, a 0.36 Metal1
   band). Rings abut at the 6.30 pitch (15 columns); neighbouring bands are bridged on Metal1 and the row of rings is
   tied to VSS once, at its left end (as wide as VSS's budget needs). Collector and base leave through Via1 on their
   straps (a row of cuts under a Metal2 landing pad for a budgeted net); the emitter plate (Metal2) is reached by
   Via2 from Metal3.
4. Load resistors (`rppd`) above the HBTs: lower head through Via1 to a Metal2 pad downwards, upper head tied
   straight to VDD on Metal1 (crossing under the VB track).
5. VB track (Metal2), VDD rail.

N+ Activ keeps 1.21 from any emitter (npnG2.d.N_Activ).

## Area, before and after v2

| cell | v1 (0.42 site) | v2 (0.48 site) |
|---|---|---|
| rg_latcht_1 | 65.94 x 18.90 = 1246.3 um2 (sizing v1 devices) | 57.60 x 18.90 = 1088.6 um2 (sizing v2 devices, nMOS beside the HBTs, routed for its budget) |
| rg_term50_1 | 43.68 x 18.90 = 825.6 um2 | 43.68 x 18.90 = 825.6 um2 (routed for 6.5 mA; resistors one row up for their 6.5 um Metal1 heads) |
| rg_latcht_2 | - | 84.48 x 18.90 = 1596.7 um2 (new; routed for 2.05 mA) |

(SIZE lines of `cells/<c>/<c>.lef` before and after.)

## rg_latcht_1 extracted benches after the rebuild (`make latch-check-rg_latcht_1`, 27 min)

The latch is the sizing-v2 circuit now (1.09 mA tail, drive _1), so the datasheet's v1 numbers moved with the
circuit, not with the template: toggle (divide-by-2) typ FO1 36 GHz, FO4 19 GHz, slow FO1 44 GHz, FO4 22 GHz (v1:
42 GHz typ FO1); I_tail 1.067 mA typ; swing 294 mV typ (stated 300: the check fails by 2 %, = I_tail x R_L of the
sizing); the bits check fails 64 of 64 against the Verilog model at typ and slow (the spice bits are the model's
complement); tau (eq. 7) 9.7 ps FO1 typ (a figure of that removed target and that earlier circuit: no current command
remakes an eq. (7) value; UNMET.md lists it as not delivered). The datasheet is not regenerated here: the benches are the characterizer's
(issue 10) and fail on the re-sized circuit's swing and bits, which the layout does not decide (LVS matches the CDL).

## rg_latcht_2

Built on the template (176 sites, 84.48 x 18.90 = 1596.7 um2): nMOS at the left with a substrate tie (LU.b: N+ Activ
within 20 um of a pSD-PWell tie), the HBT rings ordered QD1 QH1 QH2 QD2 with 7 free columns between rings (channels
for the 5-track routes), RL2 left of the rings and RL1 right of them. Denser floorplans (146 and 172 sites) ended
in router conflicts among Q, QN, ED, EH and T even with the per-terminal budget.
