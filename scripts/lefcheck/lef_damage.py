#!/usr/bin/env python3
"""Damaged LEF for lef-check and the block check: one shape of the GDS hidden again.

  lef_damage.py --gds G --cell C --lef L --out O

Deletes one OBS RECT of the macro (the largest on Metal2/Metal3, else on Metal1, whose removal leaves
GDS metal uncovered) and writes the copy; prints which.  When no OBS rect hides anything, a PIN PORT RECT
is deleted instead (same order).  Exit 2 if no rect at all hides anything when removed: a check whose damaged
copy cannot be made fails.
"""
import argparse, os, sys, tempfile
import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lefcheck as lc  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    for k in ('gds', 'cell', 'lef', 'out'):
        ap.add_argument('--' + k, required=True)
    a = ap.parse_args()
    lines = open(a.lef).read().split('\n')
    ly = db.Layout(); ly.read(a.gds)
    top = ly.cell(a.cell)
    gds = {}
    for name, (l, d) in lc.GDS_LAYERS.items():
        i = ly.find_layer(l, d)
        gds[name] = db.Region(top.begin_shapes_rec(i)).merged() if i is not None else db.Region()
    # RECT lines inside the macro's OBS block, with their layer
    cand, in_macro, in_obs, in_port, layer = [], False, False, False, None
    for n, line in enumerate(lines):
        f = line.replace(';', ' ').split()
        if not f:
            continue
        if f[0] == 'MACRO' and len(f) > 1 and f[1] == a.cell:
            in_macro = True
        elif in_macro and f[0] == 'OBS':
            in_obs = True
        elif in_macro and f[0] == 'PORT':
            in_port = True
        elif (in_obs or in_port) and f[0] == 'END':
            in_obs = in_port = False
        elif (in_obs or in_port) and f[0] == 'LAYER':
            layer = f[1]
        elif (in_obs or in_port) and f[0] == 'RECT' and layer in lc.METALS:
            x0, y0, x1, y1 = map(float, f[1:5])
            cand.append((in_obs, abs(x1 - x0) * abs(y1 - y0), n, layer))
    # a block router's layers first (Metal2, Metal3): a hidden shape there is one the router can run over
    # OBS before PIN ports; a block router's layers first (Metal2, Metal3)
    for obs, area, n, layer in sorted(cand, key=lambda c: (c[0], c[3] in ('Metal2', 'Metal3'), c[1]), reverse=True):
        text = '\n'.join(lines[:n] + lines[n + 1:])
        with tempfile.NamedTemporaryFile('w', suffix='.lef', delete=False) as f:
            f.write(text)
        m = lc.parse_lef(f.name)[0][a.cell]
        os.unlink(f.name)
        shapes = [(l, s) for p in m.pins.values() for l, s in p['shapes']] + m.obs
        hidden = gds[layer] - lc.region_of(shapes, layer)
        if not hidden.is_empty():
            os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
            open(a.out, 'w').write(text)
            print('lef damage on %s: deleted %s %s%s (line %d): %.3f um2 of GDS %s now hidden -> %s'
                  % (a.cell, 'OBS' if obs else 'PORT', layer, lines[n].strip().replace('RECT', ' RECT'), n + 1,
                     hidden.area() * lc.DBU ** 2, layer, a.out))
            return 0
    print('lef_damage: CANNOT APPLY: no OBS or PORT rect of %s hides GDS metal when removed' % a.cell)
    return 2


if __name__ == '__main__':
    sys.exit(main())
