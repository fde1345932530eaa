# The rulegrid CML row template

Every figure here is a field of `src/tech/technology.hpp` (`CellTemplate`, `Technology`), the one
technology table of the generator; this page explains them. Units are um unless stated.

| item | value | why |
|---|---|---|
| routing grid | 0.42 pitch in x and y, Metal1 (horizontal), Metal2 (vertical), Metal3 (horizontal) | the kit's 0.42 track; one direction per layer keeps the spacing rules local |
| columns | x = 0.21 + 0.42 k | half a pitch inside the cell edge, so abutting cells never share a column |
| rows | y = 0.42 k | row 0 and row 45 lie on the cell edges (rails) |
| site | `rgCmlSite`, 0.42 x 18.90 | one routing column wide; cell widths are whole sites |
| cell height | 45 tracks = 18.90 | 5 x the kit's 9-track row (3.78), so CML rows stack with sg13g2_stdcell rows |
| boundary | prBoundary (189/4), 0,0 to width,18.90 | as the kit's cells draw it |
| VDD rail | Metal1, 1.26 wide, centred on the top edge | shared with the row above when rows are flipped |
| VSS rail | Metal1, 1.26 wide, centred on the bottom edge | shared with the row below |
| VB bias track | Metal2, 0.21 wide, full width, centred at row 41 (y = 17.22) | the tail-bias net on its own horizontal track at a fixed height, never on a rail; every cell carries it (a feed-through where unused), rg_bias_1 will drive it |
| wire widths | Metal1 0.21, Metal2 0.21, Metal3 0.21 | 0.42 + 2 x 0.145 endcap times 0.21 = 0.149 um2 meets Mn.d (0.144); parallel wires keep 0.21 (M1.b 0.18, Mn.b 0.21) |
| vias | Via1, Via2 0.19, pads 0.05 endcap along the wire (V1.c1, Vn.c1), enclosure 0.01/0.005 across | |
| keep-out from device and rail shapes | Metal1 0.22 (M1.e), Metal2/3 0.24 (Mn.e) | the wide-metal space, for any wire next to a ring, plate or rail |

## Where devices sit (bottom up)

1. VSS rail (Metal1).
2. nMOS row (clock pair, tail source): sources leave downwards (to the VSS rail, or to a Metal1 bar on the first free row), drains upwards past the gate-contact row to a Metal1 bar; a poly bar over the finger ends takes the gate to a contact left of the first drain strip.
3. HBT row: each `npn13G2` in the PCell's p+ ring, which rulegrid contacts (one Cont row, a 0.36 Metal1 band). Rings abut at the 6.30 pitch (15 columns); neighbouring bands are bridged on Metal1 and the row of rings is tied to VSS once, at its left end, so the space under the HBTs stays free for the nMOS row. Collector and base leave through Via1 on their straps and a Metal2 stub (up and down); the emitter plate (Metal2) is reached by Via2 from Metal3.
4. Load resistors (`rppd`, `rsil`): lower contact through Via1 and a Metal2 stub downwards, upper contact tied straight to VDD on Metal1 (crossing under the VB track).
5. VB track (Metal2), VDD rail.

N+ Activ keeps 1.21 from any emitter (npnG2.d.N_Activ): the nMOS row sits below the ring row.

## Current in the rails

The rails are 1.26 wide on Metal1. Assumption, not yet checked against the kit's process specification
(no PDF reader on this machine): Metal1 carries 1.0 mA per um of width at 85 C, so one rail carries
1.26 mA along the row. A latch (3.86 mA, docs/sizing.md) draws more than that: rows of rulegrid cells need
power straps on the upper metals every cell or two. That grid is not generated yet; see the issue notes.
