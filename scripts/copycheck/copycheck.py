#!/usr/bin/env python3
"""Kit-copy check: no rulegrid cell is a kit cell (copied, moved, mirrored or renamed).

  copycheck.py --cell NAME=GDS [--cell ..] --kit-gds K [--kit-gds K2 ..] [--report R]
  copycheck.py --make-scratch OUT.gds --kit-gds K --kit-cell C --as NAME

For every rulegrid cell and every cell of the kit libraries given (sg13g2_stdcell, sg13g2_io), the
flattened Activ (1/0), GatPoly (5/0) and Metal1 (8/0) of the two are compared with a KLayout XOR, the
rulegrid cell in each of the 8 orientations, both moved so that the lower left corner of their
three-layer bounding box sits at the origin.  A kit cell with none of the three layers is skipped
(nothing to compare).  Equal geometry (all three XORs empty) fails, and so does a rulegrid GDS holding
a cell that bears a kit cell's name.  Exit 0 none equal, 1 a copy found, 2 bad input.

--make-scratch writes the damaged copy: the kit cell's geometry (flattened, moved, mirrored) saved
under a rulegrid name in a scratch library.
"""
import argparse, os, sys
import klayout.db as db

LAYERS = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Metal1': (8, 0)}


def flat(ly, cell):
    out = {}
    for name, (l, d) in LAYERS.items():
        i = ly.find_layer(l, d)
        out[name] = db.Region(cell.begin_shapes_rec(i)).merged() if i is not None else db.Region()
    return out


def normalized(regs, trans):
    t = {k: r.transformed(trans) for k, r in regs.items()}
    bb = db.Box()
    for r in t.values():
        bb += r.bbox()
    if bb.empty():
        return None, bb
    d = db.Trans(-bb.left, -bb.bottom)
    return {k: r.transformed(d) for k, r in t.items()}, bb.moved(-bb.left, -bb.bottom)


def signature(regs):
    return tuple(round(r.area()) for r in regs.values())


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--cell', action='append', default=[])
    ap.add_argument('--kit-gds', action='append', required=True)
    ap.add_argument('--report')
    ap.add_argument('--make-scratch')
    ap.add_argument('--kit-cell')
    ap.add_argument('--as', dest='as_name')
    a = ap.parse_args()
    if a.make_scratch:
        ly = db.Layout(); ly.read(a.kit_gds[0])
        src = ly.cell(a.kit_cell)
        if src is None:
            sys.exit('copycheck.py: no cell %s in %s' % (a.kit_cell, a.kit_gds[0]))
        out = db.Layout(); out.dbu = ly.dbu
        c = out.create_cell(a.as_name)
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            r = db.Region(src.begin_shapes_rec(li))
            # mirrored about y and moved: a copy that was "touched" is still a copy
            c.shapes(out.layer(info)).insert(r.transformed(db.Trans(db.Trans.M90, 12345, 678)))
        out.write(a.make_scratch)
        print('scratch library %s: cell %s = %s of %s, mirrored and moved'
              % (a.make_scratch, a.as_name, a.kit_cell, os.path.basename(a.kit_gds[0])))
        return 0
    if not a.cell:
        sys.exit('copycheck.py: no --cell given')
    kit = []
    kit_names = set()
    for path in a.kit_gds:
        if not os.path.exists(path):
            print('copycheck.py: ERROR %s: no such file' % path); return 2
        ly = db.Layout(); ly.read(path)
        for c in ly.each_cell():
            kit_names.add(c.name)
            regs, bb = normalized(flat(ly, c), db.Trans())
            if regs is None:
                continue
            kit.append((os.path.basename(path), c.name, regs, bb, signature(regs)))
    fails, lines = [], []
    compared = 0
    for spec in a.cell:
        name, path = spec.split('=', 1)
        if not os.path.exists(path):
            print('copycheck.py: ERROR %s: no such file' % path); return 2
        ly = db.Layout(); ly.read(path)
        cell = ly.cell(name)
        if cell is None:
            print('copycheck.py: ERROR %s: no cell %s' % (path, name)); return 2
        for c in ly.each_cell():
            if c.name in kit_names:
                fails.append('%s (%s) holds a cell named %s, a kit cell\'s name' % (name, path, c.name))
        base = flat(ly, cell)
        hits = []
        for rot in range(4):
            for mirror in (False, True):
                regs, bb = normalized(base, db.Trans(rot, mirror, 0, 0))
                if regs is None:
                    continue
                sig = signature(regs)
                for lib, kname, kregs, kbb, ksig in kit:
                    compared += 1
                    if kbb != bb or ksig != sig:
                        continue
                    if all((regs[k] ^ kregs[k]).is_empty() for k in LAYERS):
                        hits.append('%s/%s (orientation r%d%s)' % (lib, kname, rot * 90, ' mirrored' if mirror else ''))
        if hits:
            fails.append('%s (%s) has the Activ, GatPoly and Metal1 of %s' % (name, path, ', '.join(sorted(set(hits)))))
        lines.append('%s: compared with %d kit cells in 8 orientations: %s' % (name, len(kit), 'COPY' if hits else 'no equal kit cell'))
    head = 'COPY-CHECK %d rulegrid cell(s) against %d kit cells (%s)' % (len(a.cell), len(kit),
                                                                        ', '.join(os.path.basename(p) for p in a.kit_gds))
    out = [head] + ['  ' + l for l in lines] + ['  FAIL ' + f for f in fails]
    out.append('%s: %s' % (head, 'PASS' if not fails else 'FAIL %d' % len(fails)))
    text = '\n'.join(out) + '\n'
    if a.report:
        open(a.report, 'w').write(text)
    sys.stdout.write(text)
    return 1 if fails else 0


if __name__ == '__main__':
    sys.exit(main())
