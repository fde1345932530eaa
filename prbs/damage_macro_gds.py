#!/usr/bin/env python3
"""Damaged copy of the merged PRBS macro for LVS: one pin's Via3 (the cut from the pin's Metal3 pad to the route's
Metal4) removed, so that the route no longer reaches that pin.

    damage_macro_gds.py --gds MERGED.gds --route MACRO.route --out DAMAGED.gds [--pin u_x0.A]

The pin's stack position is read from the `pin_stack <inst>.<pin> <net> via_um x y` line of the .route report
(rulegrid prbs --route). Exactly one Via3 (49/0) of the top cell must lie there, or the script fails.
Run with /opt/eda/bin/python.
"""
import argparse, sys

import klayout.db as db


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", required=True)
    ap.add_argument("--route", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--pin", default="u_x0.A")
    a = ap.parse_args()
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
