#!/usr/bin/env python3
"""Build an abutment array of a cell: COLS copies abutting on the prBoundary width, ROWS rows,
every second row flipped about x (as placement flips rows) so rows share the VDD/VSS rails.

  array.py --gds G --cell C --out O [--cols 3 --rows 3]     (run with /opt/eda/bin/python or klayout -zz)

The pitch comes from the cell's prBoundary (189/4) box.  Top cell of O: <cell>_array.
"""
import argparse, os, sys
import klayout.db as db

def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--gds', required=True)
    ap.add_argument('--cell', required=True)
    ap.add_argument('--out', required=True)
    ap.add_argument('--cols', type=int, default=3)
    ap.add_argument('--rows', type=int, default=3)
    a = ap.parse_args()
    if a.cols < 3 or a.rows < 2:
        sys.exit('array.py: at least 3 x 2 copies')
    ly = db.Layout()
    ly.read(a.gds)
    cell = ly.cell(a.cell)
    if cell is None:
        sys.exit('array.py: no cell %s in %s' % (a.cell, a.gds))
    li = ly.find_layer(189, 4)
    bnd = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
    if bnd.is_empty():
        sys.exit('array.py: %s has no prBoundary (189/4)' % a.cell)
    b = bnd.bbox()
    w, h = b.width(), b.height()
    top = ly.create_cell(a.cell + '_array')
    for r in range(a.rows):
        for c in range(a.cols):
            dx = c * w
            if r % 2 == 0:   # upright: boundary bottom at b.bottom + r*h
                t = db.Trans(0, False, dx, r * h)
            else:            # flipped about x: y -> 2*b.top + (r-1)*h - y, shares the top edge with row r-1
                t = db.Trans(0, True, dx, 2 * b.top + (r - 1) * h)
            top.insert(db.CellInstArray(cell.cell_index(), t))
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    ly.write(a.out, opt)
    print('array %s: %d x %d copies, pitch %.3f x %.3f um (rows 2,4.. flipped) -> %s'
          % (a.cell, a.cols, a.rows, w * ly.dbu, h * ly.dbu, a.out))

if __name__ == '__main__':
    main()
