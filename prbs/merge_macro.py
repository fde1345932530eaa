#!/usr/bin/env python3
"""Merges the macro's top GDS (rulegrid prbs --macro --place: SREFs to the cells by name, prBoundary) with the
cells' own GDS (build/cells/<cell>/<cell>.gds) into one layout for the kit's DRC and LVS.

    merge_macro.py --top TOP.gds --cells-dir build/cells --out MERGED.gds [--allow-missing CELL ...]

Every referenced cell must have its GDS, unless named by --allow-missing: its references are then removed and the
cell is listed on stdout as "MISSING <cell> (<n> instances removed)" (the merged layout is then incomplete, and
says so). Sub-cells of each cell's GDS are copied with it (KLayout keeps names unique). Run with /opt/eda/bin/python.
"""
import argparse, os, sys

import klayout.db as db


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--top", required=True)
    ap.add_argument("--cells-dir", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--allow-missing", nargs="*", default=[])
    ap.add_argument("--damage-overlap", type=int, default=0, metavar="SITES",
                    help="damaged copy: the right one of the first two abutting instances moves SITES sites (0.48 um) "
                         "left into its neighbour (1 site is not a DRC error: the cells keep their edges clear)")
    a = ap.parse_args()
    ly = db.Layout()
    ly.read(a.top)
    tops = ly.top_cells()
    if len(tops) != 1:
        sys.exit(f"merge_macro: {a.top} has {len(tops)} top cells, expected 1")
    top = tops[0]
    names = sorted({ly.cell(i.cell_index).name for i in top.each_inst()})
    for name in names:
        target = ly.cell(name)
        path = os.path.join(a.cells_dir, name, name + ".gds")
        if not os.path.exists(path):
            if name not in a.allow_missing:
                sys.exit(f"merge_macro: {path} missing (build the cell, or name it with --allow-missing)")
            count = 0
            for inst in list(top.each_inst()):
                if inst.cell_index == target.cell_index():
                    inst.delete()
                    count += 1
            print(f"MISSING {name} ({count} instances removed)")
            continue
        src = db.Layout()
        src.read(path)
        if abs(src.dbu - ly.dbu) > 1e-12:
            sys.exit(f"merge_macro: {path}: dbu {src.dbu}, the top has {ly.dbu}")
        cell = src.cell(name)
        if cell is None:
            sys.exit(f"merge_macro: {path} has no cell {name}")
        target.copy_tree(cell)
        target.ghost_cell = False
    ly.cleanup()
    if a.damage_overlap:
        site = int(round(0.48 / ly.dbu)) * a.damage_overlap
        insts = sorted(top.each_inst(), key=lambda i: (i.bbox().bottom, i.bbox().left))
        moved = None
        for left in insts:
            for right in insts:
                if right.bbox().bottom == left.bbox().bottom and right.bbox().left == left.bbox().right:
                    moved = right
                    break
            if moved:
                break
        if moved is None:
            sys.exit("merge_macro: --damage-overlap: no two abutting instances")
        moved.transform(db.Trans(-site, 0))
        print(f"DAMAGED {ly.cell(moved.cell_index).name} now at {moved.bbox().left * ly.dbu:.2f} um: moved "
              f"{a.damage_overlap} sites left (overlaps its left neighbour)")
    ly.write(a.out)
    print(f"merged {a.out}: top {top.name}, {sum(1 for _ in top.each_inst())} instances of {len(names)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
