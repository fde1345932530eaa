#!/usr/bin/env python3
"""Damaged copies for the em check (never committed).

  em_damage.py --kind cut|wire --gds G --cell C --access A --budget B --template T --out O

  cut   the routed cut cluster with the least spare capacity loses cuts until it is one cut short
        (one cut when the array is exactly as large as its current needs)      -> em must FAIL
  wire  the routed wire with the least spare width over its need gets a notch along one edge that
        leaves it 0.01 um (rounded to the 5 nm grid) narrower than its current needs  -> em must FAIL
The copy keeps the hierarchy (PCells stay sub-cells).  Cuts under an access point are kept (they name
the net).  Exit 2 if the damage cannot be made; exit 3 (wire) when no routed wire of the cell has a width
requirement at all (stated; the hand-made em-case carries that damage).
"""
import argparse, os, sys
import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import em  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    for k in ('kind', 'gds', 'cell', 'access', 'budget', 'template', 'out'):
        ap.add_argument('--' + k, required=True)
    ap.add_argument('--placement')
    ap.add_argument('--sym')
    a = ap.parse_args()
    res, ly, top = em.analyze(a.gds, a.cell, a.access, a.budget, a.template, a.placement, a.sym)
    dbu = ly.dbu
    if a.kind == 'cut':
        cand = [c for c in res.cuts if c[3].ncuts >= 2 and c[5] > 0]
        if not cand:
            print('em_damage: CANNOT APPLY: no routed cut array carries current'); return 2
        slack, net, layer, node, need, cur = min(cand, key=lambda c: (c[0], -c[5]))
        drop = max(1, slack + 1)
        li = ly.find_layer(*em.CUTS[layer][0])
        sc = em.Sidecar(a.access)
        keep = [db.Point(round(x / dbu), round(y / dbu)) for (_, l, x, y) in sc.access.values() if l == layer]
        shapes = [s for s in top.shapes(li).each() if not node.region.interacting(db.Region(s.polygon)).is_empty()
                  and not any(s.bbox().enlarged(1, 1).contains(p) for p in keep)]
        if len(shapes) < drop:
            print('em_damage: CANNOT APPLY: the chosen array has too few removable cuts'); return 2
        shapes.sort(key=lambda s: (s.bbox().left, s.bbox().bottom))
        for s in shapes[:drop]:
            top.shapes(li).erase(s)
        bx = node.region.bbox().to_dtype(dbu)
        print('damage cut on %s: net %s %s array at (%.3f, %.3f): %d -> %d cut(s), %.3f mA needs %d'
              % (a.cell, net, layer, bx.center().x, bx.center().y, node.ncuts, node.ncuts - drop, cur, need))
    elif a.kind == 'wire':
        if not res.wires:
            print('em_damage: NOT APPLICABLE: no routed wire of %s carries more than the narrow-wire limit '
                  '(nothing to narrow below its need; make em-case shows the wire check catching)' % a.cell)
            return 3
        # the tightest spot (least spare width over its need) where a notch along one edge does not fall on
        # PCell metal (which would keep the width): cut it there
        def pcell_metal(layer):
            li = ly.find_layer(*em.METALS[layer])
            r = db.Region()
            for inst in top.each_inst():
                r += db.Region(inst.cell.begin_shapes_rec(li)).transformed(inst.cplx_trans)
            return r.merged()
        pm = {}
        choice = None
        sc = em.Sidecar(a.access)

        def marks(layer):
            pts = [db.Point(round(x / dbu), round(y / dbu)) for (_, l, x, y) in sc.access.values() if l == layer]
            ti = ly.find_layer(em.METALS[layer][0], em.PIN_DT)
            if ti is not None:
                pts += [db.Point(t.text.x, t.text.y) for t in top.shapes(ti).each() if t.is_text()]
            return pts
        for slack, net, layer, node, w_req, cur, ep in sorted(res.wires, key=lambda w: (w[0], -w[5])):
            w_now = ep.distance() * dbu
            delta = int(round((w_now - (w_req - 0.010)) / dbu / 5 + 0.499)) * 5
            for e1, e2 in ((ep.first, ep.second), (ep.second, ep.first)):   # either edge of the spot
                # the whole edge, else a 1 um stretch of it at its start, middle or end
                if e1.p1.y == e1.p2.y:             # horizontal edges: the width is in y
                    sgn = 1 if e2.p1.y > e1.p1.y else -1
                    x0, x1 = sorted((e1.p1.x, e1.p2.x))
                    spans = [(x0, x1)] + [(max(x0, c - 500), min(x1, c + 500)) for c in (x0 + 500, (x0 + x1) // 2, x1 - 500)]
                    notches = [db.Box(a0, e1.p1.y, a1, e1.p1.y + sgn * delta) for a0, a1 in spans]
                elif e1.p1.x == e1.p2.x:
                    sgn = 1 if e2.p1.x > e1.p1.x else -1
                    y0, y1 = sorted((e1.p1.y, e1.p2.y))
                    spans = [(y0, y1)] + [(max(y0, c - 500), min(y1, c + 500)) for c in (y0 + 500, (y0 + y1) // 2, y1 - 500)]
                    notches = [db.Box(e1.p1.x, a0, e1.p1.x + sgn * delta, a1) for a0, a1 in spans]
                else:
                    continue
                if layer not in pm:
                    pm[layer] = pcell_metal(layer)
                for notch in notches:
                    if not (pm[layer] & db.Region(notch)).is_empty():
                        continue
                    if any(notch.enlarged(5, 5).contains(p) for p in marks(layer)):
                        continue          # never cut away the metal under a pin label or an access point
                    choice = (net, layer, w_req, cur, w_now, delta, notch)
                    break
                if choice:
                    break
            if choice:
                break
        if choice is None:
            print('em_damage: CANNOT APPLY: no routed wire spot off PCell metal'); return 2
        net, layer, w_req, cur, w_now, delta, notch = choice
        li = ly.find_layer(*em.METALS[layer])
        nr = db.Region(notch)
        hit = [s for s in top.shapes(li).each() if (s.is_box() or s.is_polygon() or s.is_path())
               and s.bbox().overlaps(notch)]
        for s in hit:
            rest = db.Region(s.polygon) - nr
            top.shapes(li).erase(s)
            top.shapes(li).insert(rest)
        bx = notch.to_dtype(dbu)
        print('damage wire on %s: net %s %s narrowed at %s from %.3f to %.3f um (%.3f mA needs %.3f um)'
              % (a.cell, net, layer, bx, w_now, w_now - delta * dbu, cur, w_req))
    else:
        sys.exit('em_damage: unknown kind %s' % a.kind)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    opt = db.SaveLayoutOptions(); opt.select_cell(top.cell_index())
    ly.write(a.out, opt)
    return 0


if __name__ == '__main__':
    sys.exit(main())
