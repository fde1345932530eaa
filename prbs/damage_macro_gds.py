#!/usr/bin/env python3
"""Damaged copies of the PRBS macro.

    damage_macro_gds.py --gds MERGED.gds --route MACRO.route --out DAMAGED.gds [--pin u_x0.A]
        for LVS: one pin's Via3 (the cut from the pin's Metal3 pad to the route's Metal4) removed, so that the route
        no longer reaches that pin. The pin's stack position is read from the `pin_stack <inst>.<pin> <net> via_um x y`
        line of the .route report (rulegrid prbs --route). Exactly one Via3 (49/0) of the top cell must lie there.
    damage_macro_gds.py --spacing --gds ROUTED.gds --out DAMAGED.gds
        for DRC (a small item of the DRC sheet): the macro's own top (routing, power, no cells: the references are
        dropped) with a copy of its first Metal5 route wire (0.21 wide, at least 2 um long) moved up by 0.31 um,
        0.10 um from the original: M5.b must fire.
Run with /opt/eda/bin/python.
"""
import argparse, sys

import klayout.db as db


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", required=True)
    ap.add_argument("--route")
    ap.add_argument("--out", required=True)
    ap.add_argument("--pin", default="u_x0.A")
    ap.add_argument("--spacing", action="store_true")
    a = ap.parse_args()
    if a.spacing:
        ly = db.Layout()
        ly.read(a.gds)
        top = ly.top_cells()[0]
        for inst in list(top.each_inst()):
            inst.delete()
        for c in [c for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
            ly.delete_cell(c.cell_index())
        li = ly.find_layer(67, 0)
        w = int(round(0.21 / ly.dbu))
        wires = sorted((s.box for s in top.shapes(li).each() if s.box.height() == w and s.box.width() >= int(round(2 / ly.dbu))),
                       key=lambda b: (b.bottom, b.left))
        if not wires:
            sys.exit("damage_macro_gds: --spacing: no Metal5 wire 0.21 um wide and 2 um long in " + a.gds)
        b = wires[0]
        top.shapes(li).insert(b.moved(0, w + int(round(0.10 / ly.dbu))))
        ly.write(a.out)
        print("damage_macro_gds: %s: Metal5 wire %s copied 0.31 um up (0.10 um apart)" % (a.out, b.to_dtype(ly.dbu)))
        return 0
    if not a.route:
        sys.exit("damage_macro_gds: --route is needed (the pin's stack position)")
    where = None
    for line in open(a.route):
        w = line.split()
        if len(w) >= 6 and w[0] == "pin_stack" and w[1] == a.pin:
            where = (float(w[4]), float(w[5]))
    if where is None:
        sys.exit("damage_macro_gds: no pin_stack line for %s in %s" % (a.pin, a.route))
    ly = db.Layout()
    ly.read(a.gds)
    top = ly.top_cells()[0]
    li = ly.find_layer(49, 0)
    if li is None:
        sys.exit("damage_macro_gds: no Via3 layer in %s" % a.gds)
    p = db.Point(int(round(where[0] / ly.dbu)), int(round(where[1] / ly.dbu)))
    hits = [s for s in top.shapes(li).each() if s.box.contains(p)]
    if len(hits) != 1:
        sys.exit("damage_macro_gds: %d Via3 cuts at %s (%s), expected 1" % (len(hits), a.pin, where))
    top.shapes(li).erase(hits[0])
    ly.write(a.out)
    print("damage_macro_gds: %s: Via3 of %s at (%.3f, %.3f) removed" % (a.out, a.pin, where[0], where[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
