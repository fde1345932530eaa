#!/usr/bin/env python3
"""Device-area share of a built cell (issue 11): the area covered by its devices (the union of the bounding
boxes of the kit PCell instances, guard rings included, and of rulegrid's own substrate ties on Activ) over
the cell's area (prBoundary). Run with the kit's Python (klayout.db):
  area_share.py --gds build/cells/x/x.gds --cell x     prints one line: cell, cell area, device area, share
"""
import argparse
import sys

import klayout.db as db


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    a = ap.parse_args()
    ly = db.Layout()
    ly.read(a.gds)
    top = ly.cell(a.cell)
    if top is None:
        sys.exit(f"area_share: {a.gds}: no cell {a.cell}")
    bnd = db.Region(top.begin_shapes_rec(ly.layer(189, 4)))
    if bnd.is_empty():
        sys.exit(f"area_share: {a.gds}: {a.cell} has no prBoundary (189/4)")
    devices = db.Region()
    n = 0
    for inst in top.each_inst():
        devices.insert(inst.bbox())
        n += 1
    devices.merge()
    cell_um2 = bnd.area() * ly.dbu ** 2
    dev_um2 = (devices & bnd).area() * ly.dbu ** 2
    print(f"{a.cell}: cell {bnd.bbox().width() * ly.dbu:.2f} x {bnd.bbox().height() * ly.dbu:.2f} um = {cell_um2:.1f} um2; "
          f"devices ({n} PCell instances, rings included) {dev_um2:.1f} um2; device-area share {100 * dev_um2 / cell_um2:.1f} %")


if __name__ == "__main__":
    main()
