#!/usr/bin/env python3
"""Check the cell template of a built cell against its .access sidecar and the template constants.

  check_template.py --gds G --cell C --access A --template build/template.txt
                    [--site 0.48] [--height 18.90] [--vb-y Y] [--vb-width W]

Checks: exactly one top cell, named C; one prBoundary (189/4) rectangle equal to the sidecar's boundary,
width a multiple of the site width, height = the cell height and a whole number of stdcell rows; VDD on the
top edge and VSS on the bottom edge: Metal1 bands from rail_outside beyond the edge to rail_inside inside it,
covering the full cell width, each with its pin label; no Metal1..Metal3 reaches further than rail_outside
beyond the boundary (top/bottom) or past the left/right edges; no Metal2/Metal3 within power_via_band of the
top and bottom edges (a block's power via stacks land there); sub-cells named <cell>_...; the VB track on Metal2
at its fixed height with its width, covering the full cell width, not overlapping a rail band, and not
connected (Metal1..Metal3 and vias) to any VDD/VSS shape.  The template values come from --template (the
output of `rulegrid template`); the command line may override site, height and the VB track.
Run with /opt/eda/bin/python (klayout.db).  Exit 0 if all hold, 1 otherwise (each failure printed).
"""
import argparse, os, sys
import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cellio import Sidecar, LAYERS, PIN_TEXT_DT, PRBOUNDARY, template_constants

EPS = 0.0005

def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--gds', required=True)
    ap.add_argument('--cell', required=True)
    ap.add_argument('--access', required=True)
    ap.add_argument('--template', required=True)
    ap.add_argument('--site', type=float)
    ap.add_argument('--height', type=float)
    ap.add_argument('--vb-y', type=float)
    ap.add_argument('--vb-width', type=float)
    a = ap.parse_args()
    t = template_constants(a.template)
    for key in ('site_width', 'cell_height', 'stdcell_row_height', 'rail_outside', 'rail_inside', 'power_via_band'):
        if key not in t:
            sys.exit('check_template.py: %s has no %s (run rulegrid template)' % (a.template, key))
    site = a.site or t['site_width']
    height = a.height or t['cell_height']
    rail_out, rail_in, via_band = t['rail_outside'], t['rail_inside'], t['power_via_band']
    vb_y = a.vb_y if a.vb_y is not None else t.get('vb_track_y')
    vb_w = a.vb_width or t.get('vb_track_width')
    fails = []
    def check(ok, msg):
        print('  %s %s' % ('ok  ' if ok else 'FAIL', msg))
        if not ok:
            fails.append(msg)
        return ok
    def eq(x, y):
        return abs(x - y) < EPS

    sc = Sidecar(a.access)
    ly = db.Layout(); ly.read(a.gds)
    print('template check %s (%s; site %.3f, height %.3f%s)' % (a.cell, os.path.relpath(a.gds), site, height,
          ', constants from ' + a.template if t else ''))
    tops = [c.name for c in ly.top_cells()]
    check(tops == [a.cell], 'one top cell named %s (found %s)' % (a.cell, tops))
    top = ly.cell(a.cell)
    if top is None:
        print('template check %s: FAIL (%d)' % (a.cell, 1)); return 1
    def region(name, dt=None):
        l, d = LAYERS[name] if name in LAYERS else (name, 0)
        li = ly.find_layer(l, d if dt is None else dt)
        return db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    def dbox(x0, y0, x1, y1):
        return db.Region(db.DBox(x0, y0, x1, y1).to_itype(ly.dbu))

    # boundary
    li = ly.find_layer(*PRBOUNDARY)
    bnd = db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    check(bnd.count() == 1 and bnd.is_box(), 'prBoundary 189/4 is one rectangle (%d polygon(s))' % bnd.count())
    b = bnd.bbox().to_dtype(ly.dbu)
    check(sc.boundary is not None and all(eq(u, v) for u, v in zip(sc.boundary, (b.left, b.bottom, b.right, b.top))),
          'prBoundary %s equals the sidecar boundary %s' % (b, sc.boundary))
    n = b.width() / site
    check(abs(n - round(n)) * site < EPS and round(n) > 0, 'width %.3f = %.2f sites of %.3f' % (b.width(), n, site))
    check(eq(b.height(), height), 'height %.3f = %.3f' % (b.height(), height))
    rows = b.height() / t['stdcell_row_height']
    check(abs(rows - round(rows)) * t['stdcell_row_height'] < EPS, 'height %.3f = %.2f stdcell rows of %.3f' % (b.height(), rows, t['stdcell_row_height']))
    subs = [c.name for c in ly.each_cell() if c.cell_index() != top.cell_index()]
    check(all(n.startswith(a.cell + '_') for n in subs), 'sub-cells named %s_... (%s)' % (a.cell, ' '.join(subs) or 'none'))
    allowed = dbox(b.left, b.bottom - rail_out, b.right, b.top + rail_out)
    for lname in ('Metal1', 'Metal2', 'Metal3'):
        out = region(lname) - allowed
        check(out.is_empty(), '%s within the boundary and at most %.3f beyond its top/bottom edges (%d shape(s) outside)'
              % (lname, rail_out, out.count()))
    for lname in ('Metal2', 'Metal3'):
        bands = dbox(b.left, b.bottom - rail_out, b.right, b.bottom + via_band) + dbox(b.left, b.top - via_band, b.right, b.top + rail_out)
        inside = region(lname) & bands
        check(inside.is_empty(), 'no %s within %.3f of the top/bottom edges (power via band; %d shape(s))' % (lname, via_band, inside.count()))

    # rails
    for net, edge in (('VDD', b.top), ('VSS', b.bottom)):
        if not check(net in sc.rails, 'sidecar has rail %s' % net):
            continue
        lname, y, w = sc.rails[net]
        check(lname == 'Metal1', '%s rail on Metal1 (%s)' % (net, lname))
        lo, hi = (edge - rail_in, edge + rail_out) if net == 'VDD' else (edge - rail_out, edge + rail_in)
        check(eq(y - w / 2, lo) and eq(y + w / 2, hi), '%s rail band %.3f..%.3f = template %.3f..%.3f (%s edge %.3f)'
              % (net, y - w / 2, y + w / 2, lo, hi, 'top' if net == 'VDD' else 'bottom', edge))
        band = dbox(b.left, y - w / 2, b.right, y + w / 2)
        m = region(lname) if lname in LAYERS else db.Region()
        check((band - m).is_empty(), '%s: %s covers the full rail %.3f wide across the cell' % (net, lname, w))
        # nothing of the rail layer sticks out beyond the stated width inside the boundary row band
        lab = ly.find_layer(LAYERS.get(lname, (0, 0))[0], PIN_TEXT_DT)
        labels = [s.text for s in top.shapes(lab).each() if s.is_text() and s.text_string == net] if lab is not None else []
        check(any(band.bbox().contains(tx.trans.disp) for tx in labels), '%s pin label on the rail (%s/25)' % (net, lname))

    # bias track
    if check('VB' in sc.tracks, 'sidecar has the VB track'):
        lname, y, w = sc.tracks['VB']
        check(lname == 'Metal2', 'VB track on Metal2 (%s)' % lname)
        if vb_y is not None:
            check(eq(y, vb_y), 'VB track at the template height %.3f (sidecar %.3f)' % (vb_y, y))
        if vb_w is not None:
            check(eq(w, vb_w), 'VB track width %.3f = template %.3f' % (w, vb_w))
        band = dbox(b.left, y - w / 2, b.right, y + w / 2)
        m2 = region('Metal2')
        check((band - m2).is_empty(), 'Metal2 covers the VB track (y %.3f, w %.3f) across the cell' % (y, w))
        for net, (rl, ry, rw) in sc.rails.items():
            check(abs(y - ry) >= (w + rw) / 2 - EPS, 'VB track band clear of the %s rail band' % net)
        # connectivity: the VB track must not be joined to any VDD/VSS shape
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        stack = ['Metal1', 'Via1', 'Metal2', 'Via2', 'Metal3', 'Via3', 'Metal4']
        lay = {}
        for nm in stack:
            ll, dd = LAYERS[nm]
            idx = ly.find_layer(ll, dd)
            lay[nm] = l2n.make_layer(idx if idx is not None else ly.layer(ll, dd), nm)
        for nm in stack:
            l2n.connect(lay[nm])
        for lo, cu, hi in zip(stack[0::2], stack[1::2], stack[2::2]):
            l2n.connect(lay[lo], lay[cu]); l2n.connect(lay[cu], lay[hi])
        l2n.extract_netlist()
        vb_net = None
        track_pieces = band & m2
        if not track_pieces.is_empty():
            vb_net = l2n.probe_net(lay['Metal2'], track_pieces.bbox().center())
        lab = ly.find_layer(LAYERS['Metal2'][0], PIN_TEXT_DT)
        labels = [s.text.trans.disp for s in top.shapes(lab).each()
                  if s.is_text() and s.text_string == 'VB'] if lab is not None else []
        check(any(band.bbox().contains(p) for p in labels), 'VB pin label on the track (Metal2/25)')
        label_nets = [l2n.probe_net(lay['Metal2'], p) for p in labels]
        for net, (rl, ry, rw) in sc.rails.items():
            pieces = dbox(b.left, ry - rw / 2, b.right, ry + rw / 2) & region(rl)
            rail_net = l2n.probe_net(lay[rl], pieces.bbox().center()) if not pieces.is_empty() else None
            if vb_net is None or rail_net is None:
                check(False, 'VB track and %s rail both present to compare connectivity' % net)
            else:
                check(vb_net.cluster_id != rail_net.cluster_id, 'VB track not connected to %s' % net)
            for p, ln in zip(labels, label_nets):
                if ln is not None and rail_net is not None:
                    check(ln.cluster_id != rail_net.cluster_id, 'VB label net at %s not connected to %s' % (p.to_dtype(ly.dbu), net))
    if fails:
        print('template check %s: FAIL (%d problem(s))' % (a.cell, len(fails))); return 1
    print('template check %s: PASS' % a.cell); return 0

if __name__ == '__main__':
    sys.exit(main())
