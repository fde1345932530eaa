#!/usr/bin/env python3
"""Make a damaged copy of a built cell (never committed), for the damage tests.

  damage.py --kind K --gds G --cell C --access A --out O [--desc D] [--cut INST.TERM]... [--swap A:B]...

kinds (targets from the cell description --desc, cells/x/x.desc; given --cut/--swap replace them all):
  spacing    a Metal2 box and a Metal1 box 0.10 um from existing wires (rules M2.b 0.21, M1.b 0.18) -> DRC
  contact    the only contact of a node removed: the access points of the .desc's damage.contact  -> LVS
  inputs     the first input pair's labels swapped (from the .desc pins) and the cuts of damage.inputs -> LVS
  clockdata  clock and data pairs swapped (the .desc's clock pair against its first data pair)   -> LVS
  xcouple    the cuts of the .desc's damage.xcouple (the cross-coupled pair)                     -> LVS
  vbtrack    the VB bias track (Metal2) moved onto the VDD rail's y                              -> template check, LVS
Run with /opt/eda/bin/python (klayout.db).  Prints what it changed; exit 2 if the damage could not be applied.
"""
import argparse, os, sys
import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cellio import Sidecar, LAYERS, PIN_TEXT_DT, PRBOUNDARY

KINDS = ('spacing', 'contact', 'inputs', 'clockdata', 'xcouple', 'vbtrack')

def targets(kind, desc_path):
    """(cuts, swaps) of a damage kind from the cell description: cuts from its damage.<kind> list, label swaps
    from its pins (first input pair; the clock pair against the first data pair)."""
    if kind in ('spacing', 'vbtrack'):
        return [], []
    if not desc_path:
        die('kind %s needs --desc (or --cut/--swap)' % kind)
    import yaml
    d = yaml.safe_load(open(desc_path))
    pairs = [(p, v['pair']) for p, v in d['pins'].items() if isinstance(v, dict) and v.get('dir') == 'input' and 'pair' in v]
    cuts = list((d.get('damage') or {}).get(kind) or [])
    swaps = []
    if kind == 'inputs':
        if not pairs:
            die('%s: no input pair' % desc_path)
        swaps = ['%s:%s' % pairs[0]]
    if kind == 'clockdata':
        ck = [pr for pr in pairs if pr[0] == d.get('clock')]
        data = [pr for pr in pairs if pr[0] != d.get('clock')]
        if not ck or not data:
            die('%s: clockdata needs a clock pair and a data pair' % desc_path)
        swaps = ['%s:%s' % (data[0][0], ck[0][0]), '%s:%s' % (data[0][1], ck[0][1])]
    if kind in ('contact', 'xcouple') and not cuts:
        die('%s: no damage.%s access points' % (desc_path, kind))
    return cuts, swaps

def die(msg):
    print('damage.py: CANNOT APPLY: ' + msg); sys.exit(2)

def layer(ly, name, dt=None):
    l, d = LAYERS[name]
    return ly.layer(l, d if dt is None else dt)

def cut(ly, top, sc, name):
    net, lname, x, y = sc.point(name)
    if lname not in LAYERS:
        die('access %s: unknown layer %s' % (name, lname))
    li = layer(ly, lname)
    p = db.Point(round(x / ly.dbu), round(y / ly.dbu))
    probe = db.Box(p, p).enlarged(5, 5)
    doomed = [s for s in top.shapes(li).each_overlapping(probe)
              if db.Region(s.polygon).interacting(db.Region(probe)).count() if s.is_box() or s.is_polygon() or s.is_path()]
    if not doomed:
        die('no %s shape at access %s (%.3f, %.3f)' % (lname, name, x, y))
    for s in doomed:
        top.shapes(li).erase(s)
    print('  cut %s (net %s): deleted %d %s shape(s) at (%.3f, %.3f)' % (name, net, len(doomed), lname, x, y))

def swap(ly, top, a, b):
    found = {a: 0, b: 0}
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype != PIN_TEXT_DT:
            continue
        for s in list(top.shapes(li).each()):
            if s.is_text() and s.text_string in found:
                found[s.text_string] += 1
                t = s.text
                t.string = b if s.text_string == a else a
                s.text = t
    for k, v in found.items():
        if not v:
            die('no pin label %s on a datatype-%d layer' % (k, PIN_TEXT_DT))
    print('  swapped pin labels %s <-> %s (%d and %d texts)' % (a, b, found[a], found[b]))

def spacing(ly, top, lname, gap=0.10, bw=0.30, bl=0.60):
    li = layer(ly, lname)
    reg = db.Region(top.shapes(li)).merged()
    bli = ly.find_layer(*PRBOUNDARY)
    inside = db.Region(top.shapes(bli)).bbox() if bli is not None else reg.bbox()
    g, w, l = (round(v / ly.dbu) for v in (gap, bw, bl))
    polys = sorted(reg.each(), key=lambda q: (q.bbox().bottom, q.bbox().left))
    for q in polys:
        bb = q.bbox()
        grid = 5   # keep the damage on the 5 nm grid so that only the spacing rule fires
        cx, cy = bb.center().x // grid * grid, bb.center().y // grid * grid
        for cand in (db.Box(bb.right + g, cy - l // 2, bb.right + g + w, cy + l // 2),
                     db.Box(bb.left - g - w, cy - l // 2, bb.left - g, cy + l // 2),
                     db.Box(cx - l // 2, bb.top + g, cx + l // 2, bb.top + g + w),
                     db.Box(cx - l // 2, bb.bottom - g - w, cx + l // 2, bb.bottom - g)):
            if not inside.contains(cand.p1) or not inside.contains(cand.p2):
                continue
            near = reg & db.Region(cand.enlarged(g - 5, g - 5))
            if not near.is_empty():
                continue                      # closer than the gap to something
            if (reg & db.Region(cand.enlarged(g + 5, g + 5))).is_empty():
                continue
            top.shapes(li).insert(cand)
            print('  added %s box %s at %.2f um from an existing %s wire (%s)'
                  % (lname, cand.to_dtype(ly.dbu), gap, lname, bb.to_dtype(ly.dbu)))
            return
    die('found no place for a %s box %.2f um from a wire' % (lname, gap))

def vbtrack(ly, top, sc):
    if 'VB' not in sc.tracks or 'VDD' not in sc.rails:
        die('sidecar lacks the VB track or the VDD rail')
    lname, y, w = sc.tracks['VB']
    ydd = sc.rails['VDD'][1]
    li = layer(ly, lname)
    x0, _, x1, _ = sc.boundary
    band = db.DBox(x0 - 1, y - w / 2, x1 + 1, y + w / 2).to_itype(ly.dbu)
    reg = db.Region(top.shapes(li))
    track = reg & db.Region(band)
    if track.is_empty():
        die('no %s at the VB track y=%.3f' % (lname, y))
    dy = round((ydd - y) / ly.dbu)
    new = (reg - db.Region(band)) + track.moved(0, dy)
    top.shapes(li).clear()
    top.shapes(li).insert(new)
    moved = 0
    lt = ly.find_layer(LAYERS[lname][0], PIN_TEXT_DT)
    if lt is not None:
        for s in list(top.shapes(lt).each()):
            if s.is_text() and band.contains(s.text.trans.disp.to_p()):
                s.text = s.text.moved(0, dy); moved += 1
    print('  moved the %s VB track (%d shape(s), %d label(s)) from y=%.3f onto VDD y=%.3f'
          % (lname, track.count(), moved, y, ydd))

def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--kind', required=True, choices=sorted(KINDS))
    ap.add_argument('--desc')
    ap.add_argument('--gds', required=True)
    ap.add_argument('--cell', required=True)
    ap.add_argument('--access', required=True)
    ap.add_argument('--out', required=True)
    ap.add_argument('--cut', action='append')
    ap.add_argument('--swap', action='append')
    a = ap.parse_args()
    if a.cut is None and a.swap is None:      # no explicit targets (cells/<c>/damage.mk): the .desc's
        cuts, swaps = targets(a.kind, a.desc)
    else:
        cuts, swaps = a.cut or [], a.swap or []
    sc = Sidecar(a.access)
    ly = db.Layout()
    ly.read(a.gds)
    top = ly.cell(a.cell)
    if top is None:
        die('no cell %s in %s' % (a.cell, a.gds))
    top.flatten(-1, True)
    print('damage %s on %s:' % (a.kind, a.cell))
    if a.kind == 'spacing':
        spacing(ly, top, 'Metal2')
        spacing(ly, top, 'Metal1')
    if a.kind == 'vbtrack':
        vbtrack(ly, top, sc)
    for s in swaps:
        p, q = s.split(':')
        swap(ly, top, p, q)
    for c in cuts:
        cut(ly, top, sc, c)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    opt = db.SaveLayoutOptions(); opt.select_cell(top.cell_index())
    ly.write(a.out, opt)
    print('  -> ' + a.out)

if __name__ == '__main__':
    main()
