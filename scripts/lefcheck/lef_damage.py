#!/usr/bin/env python3
"""Damaged LEF for lef-check and the block check: one shape of the GDS hidden again, or a pin moved off its shape.

  lef_damage.py --gds G --cell C --lef L --out O [--pin-move]

Deletes one OBS RECT of the macro (the largest on Metal2/Metal3, else on Metal1, whose removal leaves
GDS metal uncovered) and writes the copy; prints which.  When no OBS rect hides anything, a PIN PORT RECT
is deleted instead (same order).  Exit 2 if no rect at all hides anything when removed: a check whose damaged
copy cannot be made fails.
--pin-move: the first signal pin's (not VDD/VSS/VB) first PORT RECT is moved by whole routing pitches (0.42 um)
to the nearest place where it is not all metal of its layer in the GDS (a pin moved off its shape); exit 2 if no
such place is found within 40 pitches.
"""
import argparse, os, sys, tempfile
import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lefcheck as lc  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    for k in ('gds', 'cell', 'lef', 'out'):
        ap.add_argument('--' + k, required=True)
    ap.add_argument('--pin-move', action='store_true')
    a = ap.parse_args()
    lines = open(a.lef).read().split('\n')
    ly = db.Layout(); ly.read(a.gds)
    top = ly.cell(a.cell)
    gds = {}
    for name, (l, d) in lc.GDS_LAYERS.items():
        i = ly.find_layer(l, d)
        gds[name] = db.Region(top.begin_shapes_rec(i)).merged() if i is not None else db.Region()
    if a.pin_move:
        return pin_move(a, lines, gds)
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


def pin_move(a, lines, gds):
    in_macro, pin, in_port, layer = False, None, False, None
    for n, line in enumerate(lines):
        f = line.replace(';', ' ').split()
        if not f:
            continue
        if f[0] == 'MACRO' and len(f) > 1 and f[1] == a.cell:
            in_macro = True
        elif in_macro and f[0] == 'PIN':
            pin = f[1]
        elif in_macro and f[0] == 'PORT':
            in_port = True
        elif in_port and f[0] == 'END':
            in_port = False
        elif in_port and f[0] == 'LAYER':
            layer = f[1]
        elif (in_port and f[0] == 'RECT' and layer in lc.METALS and pin not in ('VDD', 'VSS', 'VB')):
            x0, y0, x1, y1 = map(float, f[1:5])
            for k in range(1, 41):
                for d in (k * 0.42, -k * 0.42):
                    box = db.Box(*[round(v / lc.DBU) for v in (x0 + d, y0, x1 + d, y1)])
                    if not (db.Region(box) - gds[layer]).is_empty():
                        indent = line[:len(line) - len(line.lstrip())]
                        moved = '%sRECT %.3f %.3f %.3f %.3f ;' % (indent, x0 + d, y0, x1 + d, y1)
                        os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
                        open(a.out, 'w').write('\n'.join(lines[:n] + [moved] + lines[n + 1:]))
                        print('lef damage on %s: PIN %s %s RECT (line %d) moved by %+.2f um in x, off its shape -> %s'
                              % (a.cell, pin, layer, n + 1, d, a.out))
                        return 0
            break
    print('lef_damage: CANNOT APPLY: no signal pin RECT of %s can be moved off its metal' % a.cell)
    return 2


if __name__ == '__main__':
    sys.exit(main())
