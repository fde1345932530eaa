#!/usr/bin/env python3
"""Hand-made test layout for the em check (tests/cases/em): writes em_case.gds.

  em_case.py OUT.gds

Net A (budget 4.0 mA, em_case.budget): a Metal1 wire 4.0 um wide (1 mA/um -> exactly enough), a Via1
array of exactly 10 cuts (0.4 mA each -> exactly enough), a Metal2 wire 2.1 um wide (2 mA/um -> 4.2 mA).
Dead ends that carry no current and must not be flagged: a 0.20 um Metal1 stub and a 0.20 um Metal1
ring hanging off the wire at one point.  Net B (0.1 mA): 0.20 um Metal2 and one Via2 to Metal3.
Terminals: pin labels A, B (datatype 25) and the access points in em_case.access.
"""
import sys
import klayout.db as db

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell('em_case')
M1, M2, M3 = ly.layer(8, 0), ly.layer(10, 0), ly.layer(30, 0)
V1, V2 = ly.layer(19, 0), ly.layer(29, 0)
M1T, M2T = ly.layer(8, 25), ly.layer(10, 25)
ly.layer(189, 4)


def box(li, x0, y0, x1, y1):
    top.shapes(li).insert(db.DBox(x0, y0, x1, y1))


# net A
box(M1, 0.0, 0.0, 20.0, 4.0)                      # 4.0 um Metal1
box(M2, 17.0, 0.0, 19.1, 20.0)                    # 2.1 um Metal2 (vertical)
for i in range(2):
    for j in range(5):                            # 10 Via1 cuts, 0.19 at 0.48 pitch
        x, y = 17.5 + 0.48 * i, 0.9 + 0.48 * j
        box(V1, x, y, x + 0.19, y + 0.19)
box(M1, 9.9, 4.0, 10.1, 8.0)                      # dead-end stub, 0.20 wide
box(M1, 4.9, 4.0, 5.1, 5.0)                       # neck to a dead-end ring
box(M1, 3.0, 5.0, 7.0, 5.2)
box(M1, 3.0, 7.8, 7.0, 8.0)
box(M1, 3.0, 5.0, 3.2, 8.0)
box(M1, 6.8, 5.0, 7.0, 8.0)
top.shapes(M1T).insert(db.DText('A', 1.0, 2.0))
# net B
box(M2, 25.0, 0.0, 25.2, 10.0)
box(M3, 24.9, 9.5, 30.0, 9.7)
box(V2, 25.005, 9.505, 25.195, 9.695)
top.shapes(M2T).insert(db.DText('B', 25.1, 1.0))
top.shapes(ly.layer(189, 4)).insert(db.DBox(0, 0, 30.0, 20.0))
ly.write(sys.argv[1])
print('em case -> %s' % sys.argv[1])
