#!/usr/bin/env python3
"""Damaged copy for the block's DRC: the merged block GDS with one Metal1 sliver 0.10 um wide (below M1.a's
0.16) added at top level, inside the first instance of CELL, in a 1 x 1 um spot free of Metal1 (so it merges
with nothing). The kit's DRC of the copy must report M1.a.

  drc_damage.py --gds B.gds --top T --cell CELL --out D.gds      (run with /opt/eda/bin/python)
"""
import argparse, itertools, sys
import klayout.db as db

ap = argparse.ArgumentParser()
ap.add_argument('--gds', required=True); ap.add_argument('--top', required=True)
ap.add_argument('--cell', required=True); ap.add_argument('--out', required=True)
a = ap.parse_args()
ly = db.Layout(); ly.read(a.gds)
top = ly.cell(a.top)
if top is None: sys.exit('drc_damage.py: %s: no cell %s' % (a.gds, a.top))
m1 = ly.layer(8, 0)                              # Metal1 drawing (kit layer map)
um = int(round(1 / ly.dbu))
metal = db.Region(top.begin_shapes_rec(m1)); metal.merge()
for inst in top.each_inst():
    if inst.cell.name != a.cell: continue
    bb = inst.bbox()
    for x, y in itertools.product(range(bb.left + 2 * um, bb.right - 2 * um, um // 2), range(bb.bottom + 3 * um, bb.top - 3 * um, um // 2)):
        if metal.interacting(db.Region(db.Box(x, y, x + um, y + um))).is_empty():
            top.shapes(m1).insert(db.Box(x + um // 5, y + um // 5, x + um // 5 + um // 10, y + 4 * um // 5))
            print('drc_damage: Metal1 sliver 0.10 x 0.60 um at (%.3f, %.3f) in %s' % ((x + um // 5) * ly.dbu, (y + um // 5) * ly.dbu, a.cell))
            ly.write(a.out); sys.exit(0)
sys.exit('drc_damage.py: no free 1 um spot in an instance of %s' % a.cell)
