#!/usr/bin/env python3
"""Damaged copies for the em check (never committed).

  em_damage.py --kind cut|wire --gds G --cell C --access A --budget B --template T --out O

  cut   the routed cut cluster with the least spare capacity loses cuts until it is one cut short
        (one cut when the array is exactly as large as its current needs)      -> em must FAIL
  wire  the routed wire with the highest current requirement is narrowed to 0.01 um below what
        its current needs                                                        -> em must FAIL
The copy is flattened into one top cell of the same name.  Exit 2 if no such spot exists.
"""
import argparse, os, sys
import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import em  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    for k in ('kind', 'gds', 'cell', 'access', 'budget', 'template', 'out'):
        ap.add_argument('--' + k, required=True)
    a = ap.parse_args()
    res, ly, top = em.analyze(a.gds, a.cell, a.access, a.budget, a.template)
    dbu = ly.dbu
    if a.kind == 'cut':
        cand = [c for c in res.cuts if c[3].ncuts >= 2 and c[5] > 0]
        if not cand:
            print('em_damage: CANNOT APPLY: no routed cut array carries current'); return 2
        slack, net, layer, node, need, cur = min(cand, key=lambda c: (c[0], -c[5]))
        drop = max(1, slack + 1)
        li = ly.find_layer(*em.CUTS[layer][0])
        shapes = [s for s in top.shapes(li).each() if not node.region.interacting(db.Region(s.polygon)).is_empty()]
        shapes.sort(key=lambda s: (s.bbox().left, s.bbox().bottom))
        for s in shapes[:drop]:
            top.shapes(li).erase(s)
        bx = node.region.bbox().to_dtype(dbu)
        print('damage cut on %s: net %s %s array at (%.3f, %.3f): %d -> %d cut(s), %.3f mA needs %d'
              % (a.cell, net, layer, bx.center().x, bx.center().y, node.ncuts, node.ncuts - drop, cur, need))
    elif a.kind == 'wire':
        cand = [w for w in res.wires if w[4] > 0]
        if not cand:
            print('em_damage: CANNOT APPLY: no routed wire needs more than the narrow-wire limit'); return 2
        slack, net, layer, node, w_req, cur = max(cand, key=lambda w: (w[4], -w[0]))
        li = ly.find_layer(*em.METALS[layer])
        hits = [s for s in top.shapes(li).each() if (s.is_box() or s.is_polygon() or s.is_path())
                and s.bbox() == node.region.bbox() and s.polygon.area() == node.region.area()]
        if not hits:
            print('em_damage: CANNOT APPLY: shape of the chosen %s wire not found' % layer); return 2
        s = hits[0]
        b = s.bbox()
        target = int(round((w_req - 0.010) / dbu / 5)) * 5
        if b.width() >= b.height():      # horizontal wire: narrow in y
            cy = b.center().y
            nb = db.Box(b.left, cy - target // 2, b.right, cy - target // 2 + target)
        else:
            cx = b.center().x
            nb = db.Box(cx - target // 2, b.bottom, cx - target // 2 + target, b.top)
        top.shapes(li).erase(s)
        top.shapes(li).insert(nb)
        print('damage wire on %s: net %s %s wire %s narrowed to %.3f um (%.3f mA needs %.3f um)'
              % (a.cell, net, layer, b.to_dtype(dbu), target * dbu, cur, w_req))
    else:
        sys.exit('em_damage: unknown kind %s' % a.kind)
    top.flatten(-1, True)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    opt = db.SaveLayoutOptions(); opt.select_cell(top.cell_index())
    ly.write(a.out, opt)
    return 0


if __name__ == '__main__':
    sys.exit(main())
