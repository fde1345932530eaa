#!/usr/bin/env python3
"""Hand-made test layout for lef-check (tests/cases/lefcheck): writes lc_case.gds, the GDS that
lc_case.lef describes.  4.80 x 3.78 um (10 CoreSites, one row), kit-style rails (Metal1 0.44 wide
centred on the edges, 0.22 overhang), pin A on Metal2 (1.0 um long: a Metal3 track crosses it
wherever the cell sits), pin B on Metal1 (1.0 um long: a Metal2 track crosses it), and an internal
Metal1-Via1-Metal2 connection that the LEF declares as OBS.

  lc_case.py OUT.gds
"""
import sys
import klayout.db as db

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell('lc_case')


def box(ld, x0, y0, x1, y1):
    top.shapes(ly.layer(*ld)).insert(db.DBox(x0, y0, x1, y1))


M1, V1, M2 = (8, 0), (19, 0), (10, 0)
box((189, 4), 0, 0, 4.80, 3.78)
box(M1, 0, -0.22, 4.80, 0.22)            # VSS
box(M1, 0, 3.56, 4.80, 4.00)             # VDD
box(M2, 1.105, 1.00, 1.305, 2.00)        # pin A
box(M1, 2.50, 1.50, 3.50, 1.66)          # pin B
box(M1, 3.50, 1.50, 4.20, 1.66)          # B's internal strap ...
box(V1, 4.00, 1.485, 4.19, 1.675)        # ... a Via1 ...
box(M2, 3.995, 1.40, 4.195, 2.40)        # ... and a Metal2 stub
for name, ld, x, y in (('A', (10, 25), 1.205, 1.5), ('B', (8, 25), 3.0, 1.58),
                       ('VSS', (8, 25), 2.4, 0.0), ('VDD', (8, 25), 2.4, 3.78)):
    top.shapes(ly.layer(*ld)).insert(db.DText(name, db.DTrans(x, y)))
ly.write(sys.argv[1])
print('lef-check case -> %s' % sys.argv[1])
