#!/usr/bin/env python3
"""lef-check: does a cell's LEF tell a block router the truth about its GDS?

  lefcheck.py --gds G --cell C --lef L --site-lef S [--site-lef S2 ..] --tech-lef T --tracks make_tracks.tcl
              --stdcell-gds K [--row-site CoreSite] [--report R]

Checks (docs/lef-check.md says why):
  cover    every Metal1-Metal3 shape and every Via1/Via2 cut of the GDS (whole hierarchy, PCells
           included) lies under a PIN or OBS shape of the same LEF layer; every PIN shape is metal.
  tracks   every signal pin can be reached on the block's routing tracks (ORFS make_tracks.tcl) for
           every placement of the cell: each orientation its SYMMETRY allows, each x offset on its
           site grid (k x site width) and each y offset on the row grid (j x row-site height), taken
           modulo the track pitches, the core origin on a track.  A pin is reached when a track of
           its own layer (preferred direction, tech LEF) runs inside one of its shapes, a wire's
           half width from the shape's edges, or a track of the layer above crosses one of its
           shapes that way, where no OBS of that layer or of the cut between covers the crossing.
  obs      no OBS shape of a pin's layer overlaps a pin shape.
  overhang every Metal1-Metal3 shape of the GDS stays within the cell boundary enlarged by the
           overhang the kit's own cells use (measured on sg13g2_stdcell: Metal1 beyond prBoundary).
  site     the LEF's SIZE equals the GDS prBoundary; the width is whole sites and the site width
           equals the row site's (OpenROAD's hybrid rows refuse other widths, DPL-0051); the
           height is whole row-site heights.
Exit 0 all hold, 1 a check fails (each failure printed), 2 bad input (file:line).
"""
import argparse, math, os, re, sys
import klayout.db as db

GDS_LAYERS = {'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0)}
METALS = ['Metal1', 'Metal2', 'Metal3']
CUT_ABOVE = {'Metal1': 'Via1', 'Metal2': 'Via2'}
ABOVE = {'Metal1': 'Metal2', 'Metal2': 'Metal3'}
PRB = (189, 4)
DBU = 0.001


def die(msg):
    print('lefcheck.py: ERROR ' + msg)
    sys.exit(2)


def tokens(path):
    """(token, line) pairs of a LEF file; ';' is its own token, comments dropped."""
    out = []
    for n, line in enumerate(open(path), 1):
        line = line.split('#', 1)[0].replace(';', ' ; ')
        out += [(t, n) for t in line.split()]
    return out


class Macro:
    def __init__(self, name):
        self.name = name
        self.size = None
        self.site = None
        self.symmetry = set()
        self.pins = {}      # name -> {'use':, 'shapes': [(layer, DBox)]}
        self.obs = []       # (layer, DBox)


def parse_lef(path):
    """Macros, sites (name -> (w, h)) and layers (name -> dict) of a LEF file."""
    t = tokens(path)
    macros, sites, layers = {}, {}, {}
    i = 0

    def need(k, what):
        if k >= len(t):
            die('%s: unexpected end of file in %s' % (path, what))
        return t[k]

    def num(k):
        tok, n = need(k, 'a number')
        try:
            return float(tok)
        except ValueError:
            die('%s:%d: expected a number, got %r' % (path, n, tok))

    def skip_stmt(k):
        while need(k, 'a statement')[0] != ';':
            k += 1
        return k + 1

    def geometry(k, layer, sink, what):
        """Parse LAYER/RECT/POLYGON statements up to END; returns index after END."""
        while True:
            tok, n = need(k, what)
            if tok == 'END':
                return k + 1
            if tok == 'LAYER':
                layer = need(k + 1, what)[0]
                k = skip_stmt(k)
            elif tok == 'RECT':
                k2 = k + 1
                if need(k2, what)[0] == 'MASK':
                    k2 += 2
                x0, y0, x1, y1 = (num(k2 + j) for j in range(4))
                if layer is None:
                    die('%s:%d: RECT before any LAYER' % (path, n))
                sink.append((layer, db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
                k = skip_stmt(k)
            elif tok == 'POLYGON':
                k2, pts = k + 1, []
                while need(k2, what)[0] != ';':
                    pts.append(num(k2)); k2 += 1
                xs, ys = pts[0::2], pts[1::2]
                poly = db.DPolygon([db.DPoint(x, y) for x, y in zip(xs, ys)])
                sink.append((layer, poly))
                k = k2 + 1
            else:
                k = skip_stmt(k)

    while i < len(t):
        tok, n = t[i]
        if tok == 'PROPERTYDEFINITIONS':
            while not (t[i][0] == 'END' and t[i + 1][0] == 'PROPERTYDEFINITIONS'):
                i += 1
            i += 2
            continue
        if tok == 'SITE' and i + 2 < len(t) and t[i + 2][0] != ';':
            name = t[i + 1][0]
            # a SITE block (not the SITE statement inside a MACRO, handled there)
            k = i + 2
            w = h = None
            while not (t[k][0] == 'END' and t[k + 1][0] == name):
                if t[k][0] == 'SIZE':
                    w, h = num(k + 1), num(k + 3)
                k += 1
            sites[name] = (w, h)
            i = k + 2
        elif tok == 'LAYER' and i + 2 < len(t) and t[i + 2][0] == 'TYPE':
            name = t[i + 1][0]
            k = i + 2
            info = {}
            while not (t[k][0] == 'END' and t[k + 1][0] == name):
                if t[k][0] in ('DIRECTION', 'TYPE') and t[k + 2][0] == ';':
                    info[t[k][0]] = t[k + 1][0]
                if t[k][0] == 'WIDTH' and t[k + 2][0] == ';' and 'WIDTH' not in info:
                    info['WIDTH'] = num(k + 1)
                k += 1
            layers[name] = info
            i = k + 2
        elif tok == 'MACRO':
            m = Macro(need(i + 1, 'MACRO')[0])
            k = i + 2
            while True:
                tok, n = need(k, 'MACRO %s' % m.name)
                if tok == 'END' and need(k + 1, 'END')[0] == m.name:
                    k += 2
                    break
                if tok == 'SIZE':
                    m.size = (num(k + 1), num(k + 3))
                    k = skip_stmt(k)
                elif tok == 'SITE':
                    m.site = need(k + 1, 'SITE')[0]
                    k = skip_stmt(k)
                elif tok == 'SYMMETRY':
                    k2 = k + 1
                    while t[k2][0] != ';':
                        m.symmetry.add(t[k2][0]); k2 += 1
                    k = k2 + 1
                elif tok == 'PIN':
                    pname = need(k + 1, 'PIN')[0]
                    pin = {'use': 'SIGNAL', 'dir': 'INOUT', 'shapes': [], 'line': n, 'order': len(m.pins)}
                    k += 2
                    while True:
                        tok2, n2 = need(k, 'PIN %s' % pname)
                        if tok2 == 'END' and need(k + 1, 'END')[0] == pname:
                            k += 2
                            break
                        if tok2 == 'USE':
                            pin['use'] = need(k + 1, 'USE')[0]
                            k = skip_stmt(k)
                        elif tok2 == 'DIRECTION':
                            pin['dir'] = need(k + 1, 'DIRECTION')[0]
                            k = skip_stmt(k)
                        elif tok2 == 'PORT':
                            k = geometry(k + 1, None, pin['shapes'], 'PORT of %s' % pname)
                        else:
                            k = skip_stmt(k)
                    m.pins[pname] = pin
                elif tok == 'OBS':
                    k = geometry(k + 1, None, m.obs, 'OBS')
                else:
                    k = skip_stmt(k)
            macros[m.name] = m
            i = k
        else:
            i += 1
    return macros, sites, layers


def parse_tracks(path):
    """make_tracks Layer -x_offset a -x_pitch b -y_offset c -y_pitch d -> {layer: dict}"""
    out = {}
    for n, line in enumerate(open(path), 1):
        f = line.split('#', 1)[0].split()
        if not f or f[0] != 'make_tracks':
            continue
        d = {}
        for k in range(2, len(f) - 1, 2):
            try:
                d[f[k].lstrip('-')] = float(f[k + 1])
            except ValueError:
                die('%s:%d: %s is not a number' % (path, n, f[k + 1]))
        out[f[1]] = d
    return out


def region_of(shapes, layer):
    r = db.Region()
    for l, s in shapes:
        if l == layer:
            r.insert((s if isinstance(s, db.DPolygon) else db.DPolygon(s)).to_itype(DBU))
    return r.merged()


def kit_overhang(stdcell_gds):
    """Largest Metal1 reach beyond prBoundary over the kit's stdcells: (x, y) in um."""
    ly = db.Layout()
    ly.read(stdcell_gds)
    m1, pb = ly.find_layer(8, 0), ly.find_layer(*PRB)
    ox = oy = 0
    for c in ly.each_cell():
        b = db.Region(c.begin_shapes_rec(pb)).bbox()
        r = db.Region(c.begin_shapes_rec(m1)).bbox()
        if b.empty() or r.empty():
            continue
        ox = max(ox, b.left - r.left, r.right - b.right)
        oy = max(oy, b.bottom - r.bottom, r.top - b.top)
    return ox * ly.dbu, oy * ly.dbu


def gcd_um(a, b):
    return math.gcd(round(a / DBU), round(b / DBU)) * DBU


def residues(step, pitch):
    """Offsets k*step modulo pitch, k = 0, 1, ..."""
    n = round(pitch / gcd_um(step, pitch))
    return sorted(set(round((k * step) % pitch, 6) for k in range(n)))


def orient(box, o, w, h):
    x0, y0, x1, y1 = box.left, box.bottom, box.right, box.top
    if o in ('FN', 'S'):
        x0, x1 = w - x1, w - x0
    if o in ('FS', 'S'):
        y0, y1 = h - y1, h - y0
    return db.DBox(x0, y0, x1, y1)


def tracks_in(lo, hi, off, pitch):
    k = math.ceil((lo - off) / pitch - 1e-9)
    out = []
    while off + k * pitch <= hi + 1e-9:
        out.append(off + k * pitch)
        k += 1
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--gds', required=True)
    ap.add_argument('--cell', required=True)
    ap.add_argument('--lef', required=True)
    ap.add_argument('--site-lef', action='append', default=[])
    ap.add_argument('--tech-lef', required=True)
    ap.add_argument('--tracks', required=True)
    ap.add_argument('--stdcell-gds', required=True)
    ap.add_argument('--row-site', default='CoreSite')
    ap.add_argument('--report')
    a = ap.parse_args()
    for p in [a.gds, a.lef, a.tech_lef, a.tracks, a.stdcell_gds] + a.site_lef:
        if not os.path.exists(p):
            die('%s: no such file' % p)
    macros, _, _ = parse_lef(a.lef)
    if a.cell not in macros:
        die('%s: no MACRO %s (has %s)' % (a.lef, a.cell, ' '.join(macros) or 'none'))
    m = macros[a.cell]
    _, _, layers = parse_lef(a.tech_lef)
    sites = {}
    for p in a.site_lef:
        sites.update(parse_lef(p)[1])
    tracks = parse_tracks(a.tracks)
    fails = []
    info = []

    # --- the GDS
    ly = db.Layout()
    ly.read(a.gds)
    top = ly.cell(a.cell)
    if top is None:
        die('%s: no cell %s' % (a.gds, a.cell))
    if abs(ly.dbu - DBU) > 1e-12:
        die('%s: dbu %g, expected %g' % (a.gds, ly.dbu, DBU))
    gds = {}
    for name, (l, d) in GDS_LAYERS.items():
        i = ly.find_layer(l, d)
        gds[name] = db.Region(top.begin_shapes_rec(i)).merged() if i is not None else db.Region()
    pbi = ly.find_layer(*PRB)
    bnd = db.Region(top.begin_shapes_rec(pbi)).bbox() if pbi is not None else db.Box()
    if bnd.empty():
        die('%s: cell %s has no prBoundary (189/4)' % (a.gds, a.cell))
    bd = bnd.to_dtype(DBU)

    # --- site
    if m.size is None:
        fails.append('site: the LEF has no SIZE')
    else:
        if abs(m.size[0] - bd.width()) > 1e-6 or abs(m.size[1] - bd.height()) > 1e-6:
            fails.append('site: LEF SIZE %.3f x %.3f differs from the GDS prBoundary %.3f x %.3f'
                         % (m.size[0], m.size[1], bd.width(), bd.height()))
    if m.site not in sites:
        die('macro %s: SITE %s not defined in %s' % (a.cell, m.site, ' '.join(a.site_lef)))
    if a.row_site not in sites:
        die('row site %s not defined in %s' % (a.row_site, ' '.join(a.site_lef)))
    sw, sh = sites[m.site]
    rw, rh = sites[a.row_site]
    W, H = m.size if m.size else (bd.width(), bd.height())
    if abs(sw - rw) > 1e-6:
        fails.append('site: site %s is %.3f wide, the row site %s %.3f: OpenROAD hybrid rows need equal widths (DPL-0051)'
                     % (m.site, sw, a.row_site, rw))
    if abs(W / sw - round(W / sw)) > 1e-6:
        fails.append('site: cell width %.3f is not a whole number of %s sites (%.3f)' % (W, m.site, sw))
    if abs(H / rh - round(H / rh)) > 1e-6:
        fails.append('site: cell height %.3f is not a whole number of %s heights (%.3f)' % (H, a.row_site, rh))
    info.append('site %s %.3f x %.3f, row site %s %.3f x %.3f, cell %.3f x %.3f' % (m.site, sw, sh, a.row_site, rw, rh, W, H))

    # --- cover
    pin_shapes = [(l, s) for p in m.pins.values() for l, s in p['shapes']]
    for name in GDS_LAYERS:
        lef = region_of(pin_shapes + m.obs, name)
        hidden = gds[name] - lef
        if not hidden.is_empty():
            boxes = [p.bbox().to_dtype(DBU) for p in hidden.each()]
            area = hidden.area() * DBU * DBU
            fails.append('cover: %d %s shape(s) of the GDS, %.3f um2, hidden from the LEF, e.g. %s'
                         % (len(boxes), name, area, ' '.join(str(b) for b in boxes[:4])))
        info.append('cover %s: GDS %.3f um2, LEF PIN+OBS %.3f um2' % (name, gds[name].area() * DBU * DBU,
                                                                     lef.area() * DBU * DBU))
    for pname, p in sorted(m.pins.items()):
        for l, s in p['shapes']:
            if l in gds:
                r = region_of([(l, s)], l)
                if not (r - gds[l]).is_empty():
                    fails.append('cover: PIN %s %s shape %s is not all metal in the GDS' % (pname, l, s))

    # --- obs over pins
    for pname, p in sorted(m.pins.items()):
        for l, s in p['shapes']:
            r = region_of([(l, s)], l)
            ob = region_of(m.obs, l)
            over = r & ob
            if not over.is_empty() and over.area() > 0:
                fails.append('obs: PIN %s %s shape %s lies under OBS (%.3f um2 covered)'
                             % (pname, l, s, over.area() * DBU * DBU))

    # --- overhang
    ox, oy = kit_overhang(a.stdcell_gds)
    allowed = db.Region(db.DBox(bd.left - ox, bd.bottom - oy, bd.right + ox, bd.top + oy).to_itype(DBU))
    for name in METALS:
        out = gds[name] - allowed
        if not out.is_empty():
            bb = out.bbox().to_dtype(DBU)
            fails.append('overhang: %s reaches outside the boundary + (%.3f, %.3f) (the kit cells\' overhang): %s'
                         % (name, ox, oy, bb))
    info.append('overhang allowed (from sg13g2_stdcell Metal1): x %.3f, y %.3f' % (ox, oy))

    # --- tracks
    orients = ['N'] + (['FS'] if 'X' in m.symmetry else []) + (['FN'] if 'Y' in m.symmetry else []) + \
        (['S'] if 'X' in m.symmetry and 'Y' in m.symmetry else [])
    obs_by = {l: [s for ll, s in m.obs if ll == l] for l in GDS_LAYERS}
    placements = 0
    for pname, p in sorted(m.pins.items()):
        if p['use'] in ('POWER', 'GROUND'):
            continue
        missing = []
        for o in orients:
            for l, s in p['shapes']:
                if not isinstance(s, db.DBox):
                    die('%s: PIN %s: POLYGON shapes are not supported by the track check' % (a.lef, pname))
        for o in orients:
            for rx in residues(sw, tracks['Metal2']['x_pitch']):
                for ry in residues(rh, tracks['Metal3']['y_pitch']):
                    placements += 1
                    if not reachable(p, o, W, H, rx, ry, layers, tracks, obs_by):
                        missing.append((o, rx, ry))
        if missing:
            fails.append('tracks: PIN %s is reached by no track in %d placement(s), e.g. %s'
                         % (pname, len(missing), ', '.join('%s x+%.2f y+%.2f' % mm for mm in missing[:4])))
    info.append('tracks: %d pin placements tried (orientations %s, x offsets mod %.2f from the %.3f site, '
                'y offsets mod %.2f from the %.3f row)' % (placements, '/'.join(orients), tracks['Metal2']['x_pitch'],
                                                         sw, tracks['Metal3']['y_pitch'], rh))

    head = 'LEF-CHECK %s (%s vs %s)' % (a.cell, os.path.relpath(a.lef), os.path.relpath(a.gds))
    out = [head] + ['  ' + s for s in info] + ['  FAIL ' + f for f in fails]
    out.append('%s: %s' % (head, 'PASS' if not fails else 'FAIL %d problem(s)' % len(fails)))
    text = '\n'.join(out) + '\n'
    if a.report:
        open(a.report, 'w').write(text)
    sys.stdout.write(text)
    return 1 if fails else 0


def reachable(p, o, W, H, rx, ry, layers, tracks, obs_by):
    """Is one shape of pin p reached by a track with the cell placed in orientation o, its origin
    at (rx, ry) relative to the track origin?"""
    for l, s in p['shapes']:
        if l not in METALS:
            continue
        b = orient(s, o, W, H).moved(db.DVector(rx, ry))
        for lay, own in ((l, True), (ABOVE.get(l), False)):
            if lay is None or lay not in tracks or lay not in layers:
                continue
            vertical = layers[lay].get('DIRECTION') == 'VERTICAL'
            hw = layers[lay].get('WIDTH', 0.0) / 2
            tr = tracks[lay]
            off, pitch = (tr['x_offset'], tr['x_pitch']) if vertical else (tr['y_offset'], tr['y_pitch'])
            lo, hi = (b.left, b.right) if vertical else (b.bottom, b.top)
            for t in tracks_in(lo + hw, hi - hw, off, pitch):
                if own:
                    return True
                # the track of the layer above crosses the pin: a via there must not be under OBS
                # the crossing track's centre line over the pin, less OBS of that layer and of the cut
                e = 0.001
                cross = db.DBox(t - e, b.bottom, t + e, b.top) if vertical else db.DBox(b.left, t - e, b.right, t + e)
                free = db.Region(cross.to_itype(DBU))
                for ol in (lay, CUT_ABOVE[l]):
                    for ob in obs_by.get(ol, []):
                        free -= db.Region(orient(ob, o, W, H).moved(db.DVector(rx, ry)).to_itype(DBU))
                if not free.is_empty():
                    return True
    return False


if __name__ == '__main__':
    sys.exit(main())
