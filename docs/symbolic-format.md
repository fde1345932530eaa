# Symbolic cell format (`cells/<cell>/<cell>.sym`)

One file per cell; `#` starts a comment. Read by `src/symbolic/symbolic_cell.cpp`; every error names
the file, the line and what is wrong, and the tool exits non-zero.

```
cell <name>                                   # the GDS top cell and LEF macro name
width <sites>                                 # cell width in 0.48 um sites (the kit's CoreSite width)
pin <name> input|output <Metal2|Metal3> <column> <row>   # a signal pin: a bar of 3 grid nodes from here
pin <name> power|ground|bias                  # VDD / VSS rail or the VB track (placed by the template)
pin <name> bias output                        # the VB track, driven by this cell (a bias reference)
internal <net> ...                            # nets inside the cell
device <name> <kind> <param=value>... at <column> <row>
net <device>.<terminal> <net>                 # a net stub on a device terminal
```

Grid: columns x = 0.21 + 0.42 k for every k with x <= width - 0.21 (a cell of n sites has
floor((0.48 n - 0.42) / 0.42) + 1 columns), rows y = 0.42 k, k = 0..45. A signal pin is drawn as a bar of 3 nodes:
on Metal2 from `row` up to `row + 2`, on Metal3 from `column` right to `column + 2` (docs/template.md: it crosses a
block track wherever the cell sits); the bar must lie inside the cell and keep clear of the VB track. A pin whose net
has a current budget (`rulegrid cell --budget`) is a bar k tracks wide (docs/template.md): leave room between such pins.

Kinds and terminals: `nmos` (needs `model=sg13_lv_nmos`; D, G, S; even `ng`), `npn13G2` (C, B, E, SUB = the
contacted guard ring, which must be tied to the ground rail; rings of one row closer than
`guard_ring_fill_gap` (0.71) get their gap filled with p+ Activ and pSD), `rppd` / `rsil` (A = lower contact, B = upper),
`ptap` (SUB; a substrate tie rulegrid draws itself from the technology table, `w=`/`l=` default 0.78u, tied to
the ground rail). Every cell carries the VB track: a cell that declares no `bias` pin gets `pin VB bias` implicitly,
after its other pins (a feed-through; its CDL lists VB as a pin).
The order of the `pin` lines (as `rulegrid pins` prints it) is the port order the cell publishes: the LEF's PIN order,
the hand CDL's `.SUBCKT` line and the Verilog model's ports (signal pins) follow it: the cell's LVS instantiates the
hand CDL in this order and `cdlref.py order` compares both with it (`make lvs`, scripts/checks/cdlref.py). A feed-through VB that the CDL lists
before the supplies is declared where it stands (rg_latch_1, rg_term50_1).
Parameters go to the kit's PCell as written (`w=2u`, `Nx=1`).

Pin directions (the LEF's `DIRECTION`): `input` and `output` pins are what their kind says, `power` and `ground`
are `INOUT`, a `bias` pin is `INPUT` (a tail gate on the row's VB track) unless the line says `pin <name> bias output`
(the cell drives the track: rg_bias_1); `pin <name> bias input` is the default written out. Every other view of the
cell (.desc, Verilog model, hand CDL `*.PININFO`, Liberty) must state the same direction: `make pindir-check`
(docs/pin-directions.md). `rulegrid pins <cell.sym>` lists the pins as the tool reads them (name, kind, LEF
direction, line).

Anchors (the grid node a device is placed at): `nmos` = column of the first drain strip, row = bottom of
Activ; `npn13G2` = emitter centre; resistors = centre column of the body, row = bottom of the body.

Checked: unknown device kind, unknown terminal, unknown net, net declared twice, off-grid (non-integer)
position, device or pin outside the cell, a terminal without a net stub, a pin no terminal connects to,
a signal pin on a layer other than Metal2/Metal3, a direction on a rail or a bias direction other than input/output; after probing the PCells, devices whose drawn outlines
(Activ, GatPoly, Metal1, Metal2) overlap.

## Limits and bad input (issue 14)

Every limit below is a field of the technology table (`src/tech/limits.hpp`, `src/tech/limits.cpp`).

| what | accepted |
|---|---|
| cell width | 1 .. 2048 sites (983.04 um, 2340 routing columns); larger widths, columns and rows are refused while they are read, so no grid arithmetic can overflow |
| names (cell, pin, net, device) | letters, digits and `_`, not starting with a digit, at most 128 characters |
| signal pins | rows 1 .. 44 (row 0 is the VSS edge); a Metal3 bar keeps off the end columns; no two pins on one node; a pin's bar keeps the wide-metal space from device geometry, the VB track and other nets |
| `nmos` | `model=sg13_lv_nmos`, `w` 0.15u .. 1000u, `l` 0.13u .. 10u, `ng` 1 .. 100 and even, finger width `w/ng` 0.15u .. 10u |
| `npn13G2` | `Nx` 1 .. 10, `le=0.9u`, `we=0.07u` (the kit's only emitter) |
| `rppd`, `rsil` | `w`, `l` 0.5u .. 1000u |
| `ptap` | `w`, `l` 0.3u .. 1000u (one contact in its Activ), optional |
| footprint files | coordinates within 2 mm of the PCell origin, non-empty boxes, every footprint closed by `end` |

Lengths are written with the `u` suffix (`w=2u`); counts are whole numbers; unknown or repeated parameters are
errors. The ranges come from the kit (`sg13g2_tech.json` techParams, the npn13G2 PCell's `RangeConstraint(1, 10)`) and
are checked by `rulegrid pcells`, before anything is probed. `scripts/probe_pcells.py` checks again against each
PCell's own declaration (its min/max and its `Wmin`/`Lmin`) and exits 1, naming the request file and line, when a
parameter is refused or a PCell draws nothing.

Every error names a file and line (the symbolic source; a footprint file and its line; the request file for the
probe; an output file or folder with the reason from the system), exits 1 and leaves the previous outputs untouched:
`rulegrid cell` writes its five outputs (`.routed.gds`, `.placement`, `.access`, `.lef`, `.current`) to temporaries
and renames them into place only when all are written (rolled back if a rename fails). A device whose PCell reaches
past the cell edge, a footprint that lacks a layer device access needs, an unroutable net and a geometry or writer
error are all reported this way. Lookups are indexed: 50,000 devices are answered in about 1 s.

The cases live in `tests/cases/robust/` (one file each, with the message it must give in its header) and run in CI:
`make robust-cases` (release tool, probe cases, the runner's self-test) and `make robust-asan` (the same cases with an
`-fsanitize=address,undefined` build of the tool in `build/asan`; any sanitizer report fails).
