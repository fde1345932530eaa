# Symbolic cell format (`cells/<cell>/<cell>.sym`)

One file per cell; `#` starts a comment. Read by `src/symbolic/symbolic_cell.cpp`; every error names
the file, the line and what is wrong, and the tool exits non-zero.

```
cell <name>                                   # the GDS top cell and LEF macro name
width <sites>                                 # cell width in 0.48 um sites (the kit's CoreSite width)
pin <name> input|output <Metal2|Metal3> <column> <row>   # a signal pin: a bar of 3 grid nodes from here
pin <name> power|ground|bias                  # VDD / VSS rail or the VB track (placed by the template)
internal <net> ...                            # nets inside the cell
device <name> <kind> <param=value>... at <column> <row>
net <device>.<terminal> <net>                 # a net stub on a device terminal
```

Grid: columns x = 0.21 + 0.42 k for every k with x <= width - 0.21 (a cell of n sites has
floor((0.48 n - 0.42) / 0.42) + 1 columns), rows y = 0.42 k, k = 0..45. A signal pin is drawn as a bar of 3 nodes:
on Metal2 from `row` up to `row + 2`, on Metal3 from `column` right to `column + 2` (docs/template.md: it crosses a
block track wherever the cell sits); the bar must lie inside the cell and keep clear of the VB track.

Kinds and terminals: `nmos` (needs `model=sg13_lv_nmos`; D, G, S; even `ng`), `npn13G2` (C, B, E, SUB = the
contacted guard ring, which must be tied to the ground rail; rings of one row closer than
`guard_ring_fill_gap` (0.71) get their gap filled with p+ Activ and pSD), `rppd` / `rsil` (A = lower contact, B = upper),
`ptap` (SUB; a substrate tie rulegrid draws itself from the technology table, `w=`/`l=` default 0.78u, tied to
the ground rail). Every cell carries the VB track: a cell that declares no `bias` pin gets `pin VB bias` implicitly
(a feed-through; its CDL lists VB as a pin).
Parameters go to the kit's PCell as written (`w=2u`, `Nx=1`).

Anchors (the grid node a device is placed at): `nmos` = column of the first drain strip, row = bottom of
Activ; `npn13G2` = emitter centre; resistors = centre column of the body, row = bottom of the body.

Checked: unknown device kind, unknown terminal, unknown net, net declared twice, off-grid (non-integer)
position, device or pin outside the cell, a terminal without a net stub, a pin no terminal connects to,
a signal pin on a layer other than Metal2/Metal3; after probing the PCells, devices whose drawn outlines
(Activ, GatPoly, Metal1, Metal2) overlap.
