#!/usr/bin/env python3
"""Experiment (docs/block.md): a copy of a cell LEF whose signal ports are only the pin shape under the
pin label (the pin bar), the rest of each pin net moved to OBS; power ports only the rails (shapes at least
half the cell wide).  To measure OpenROAD pin access against the generator's whole-net ports.

  lef_slim_ports.py IN.lef CELL.gds CELL OUT.lef      (run with /opt/eda/bin/python)
"""
import os, sys, re
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lefcheck as lc, klayout.db as db
lef, gds, cell, out = sys.argv[1:5]
m = lc.parse_lef(lef)[0][cell]
ly = db.Layout(); ly.read(gds); top = ly.cell(cell)
labels = {}
for name, (l, d) in lc.GDS_LAYERS.items():
    i = ly.find_layer(l, 25)
    if i is None: continue
    for s in top.shapes(i).each():
        if s.is_text(): labels[s.text_string] = (name, db.DPoint(s.text.x * ly.dbu, s.text.y * ly.dbu))
keep, obs = {}, list(m.obs)


def keep_port(pname, p, k):
    """The pin's port keeps the shapes k; the rest of its shapes (less what k covers) goes to OBS."""
    keep[pname] = k
    kr = {}
    for l, s in k: kr.setdefault(l, db.Region()).insert(s.to_itype(0.001))
    for l, s in p['shapes']:
        if (l, s) in k: continue
        r = db.Region(s.to_itype(0.001)) - kr.get(l, db.Region())
        for q in r.each(): obs.append((l, q.bbox().to_dtype(0.001)))


for pname, p in m.pins.items():
    if p['use'] in ('POWER', 'GROUND'):
        W = m.size[0]
        keep_port(pname, p, [(l, s) for l, s in p['shapes'] if s.width() >= W / 2])
        continue
    if pname not in labels:
        keep[pname] = p['shapes']; continue
    lay, pt = labels[pname]
    keep_port(pname, p, [(l, s) for l, s in p['shapes'] if l == lay and s.contains(pt)])
text = open(lef).read()
head = text[:text.index('  PIN ')]
pins = ''
for pname, p in m.pins.items():
    blk = re.search(r'  PIN %s\n.*?\n  END %s\n' % (re.escape(pname), re.escape(pname)), text, re.S).group(0)
    hdr = blk[:blk.index('    PORT')]
    pins += hdr + '    PORT\n'
    cur = None
    for l, s in keep[pname]:
        if l != cur: pins += '      LAYER %s ;\n' % l; cur = l
        pins += '        RECT %.3f %.3f %.3f %.3f ;\n' % (s.left, s.bottom, s.right, s.top)
    pins += '    END\n  END %s\n' % pname
ob = '  OBS\n'
cur = None
for l, s in sorted(obs, key=lambda x: x[0]):
    if l != cur: ob += '    LAYER %s ;\n' % l; cur = l
    ob += '      RECT %.3f %.3f %.3f %.3f ;\n' % (s.left, s.bottom, s.right, s.top)
ob += '  END\n'
open(out, 'w').write(head + pins + ob + 'END %s\n\nEND LIBRARY\n' % cell)
print({k: len(v) for k, v in keep.items()})
