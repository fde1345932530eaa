#!/usr/bin/env python3
"""DRC sheets: many layouts in a few kit DRC runs, results attributed by position.

The kit's run_drc.py costs about a minute per run whatever the layout size, so CI puts every
layout it wants checked on sheets; the kit's per-chip rule npn13G2.bR (at most 4000 npn13G2 emitters
per chip, i.e. per DRC run) decides how many (docs/drc-sheet.md):

  build   drc_sheet.py build --out-dir D --template T [--sheets N] --stdcell-gds G
              --cell NAME=GDS ... [--damaged NAME=GDS=RULE[,RULE..] ...] [--block NAME=GDS ...]
          Writes D/sheet_<k>.gds, D/sheet_<k>.items and D/sheets.txt: the items packed on at least N
          sheets, each with at most T's npn13g2_emitters_per_chip_max emitters (an item over the
          limit alone on its own sheet).  The items:
          For every cell: the cell alone, its 3x3 array (every second row flipped, as
          array.py), a flipped row of sg13g2_stdcell cells directly above and below it
          (sharing its VDD/VSS rail edges).  Then one row in which every ordered pair of different
          cells abuts once side by side, and two columns of alternately upright and flipped cells
          in which every ordered pair shares a VDD edge once and a VSS edge once (the order is an
          Euler walk of the complete directed graph: n(n-1)+1 cells each, not 2n(n-1) pairs).
          Every --block NAME=GDS (a routed block, e.g. the PRBS macro) as one clean item.
          Every damaged copy on its own.  Each item is a separate copy of its whole hierarchy (so a marker
          in any sub-cell belongs to exactly one item), placed with a 10 um gap.
          S.items lists 'item kind x0 y0 x1 y1 [expected rules]' (um).
  verify  drc_sheet.py verify --dir D --template T [the build's --cell/--damaged/--block]
          Every sheet's emitters counted again from its GDS, every item on exactly one sheet.
  overlimit drc_sheet.py overlimit --gds CELL.gds ... --template T --out X.gds
          A damaged item: the npn13G2 device with the most emitters tiled past the limit.
  judge   drc_sheet.py judge --items S.items --run-dir D --layout S.gds
          Reads D/*.lyrdb; every marker is attributed to the item whose box holds it (a marker
          in a sub-cell: to the item owning that sub-cell).  PASS only if every clean item has 0
          markers, every damaged item has >=1 marker inside its box and a marker of each
          expected rule, and no marker is left unattributed.  Writes D/sheet_report.txt.
  selftest drc_sheet.py selftest --items S.items --run-dir D --layout S.gds
          The judge, given copies of D's databases with one extra marker (in a clean item's box;
          outside every box), must fail each time.

Run with /opt/eda/bin/python (klayout.db).
"""
import argparse, glob, os, re, sys
import xml.etree.ElementTree as ET
import klayout.db as db

PRB = (189, 4)
EMWIND = (33, 0)
TRANS = (26, 0)
GAP_UM = 10.0
EDGE = 5000           # dbu: a pair's label box reaches this far either side of the shared edge
ROW_H = 3.78          # only used to sanity-check the stdcell row height read from the kit GDS
STD_ROW = ['sg13g2_dfrbp_1', 'sg13g2_inv_1', 'sg13g2_nand2_1', 'sg13g2_buf_1', 'sg13g2_tiehi',
           'sg13g2_decap_4', 'sg13g2_fill_2']
STD_FILL = 'sg13g2_fill_1'


def boundary(ly, cell):
    li = ly.find_layer(*PRB)
    r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
    if r.is_empty():
        sys.exit('drc_sheet.py: cell %s has no prBoundary (189/4)' % cell.name)
    return r.bbox()


def emitters(ly, cell):
    """npn13G2 emitters in cell (whole hierarchy): EmWind (33/0) windows inside TRANS (26/0), as the kit's rule
    npn13G2.bR counts them (emwind and Activ and nSD:block inside the npn marker)."""
    li, lt = ly.find_layer(*EMWIND), ly.find_layer(*TRANS)
    if li is None or lt is None:
        return 0
    return db.Region(cell.begin_shapes_rec(li)).merged().interacting(db.Region(cell.begin_shapes_rec(lt))).count()


class Sheet:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.items = []          # dicts: name, kind, cell, rules, labels, emitters (box, parts once packed)
        self.src = {}            # path -> Layout

    def load(self, path):
        if path not in self.src:
            ly = db.Layout()
            ly.read(path)
            if abs(ly.dbu - self.ly.dbu) > 1e-12:
                sys.exit('drc_sheet.py: %s has dbu %g, the sheet uses %g' % (path, ly.dbu, self.ly.dbu))
            self.src[path] = ly
        return self.src[path]

    def copy(self, path, name, item):
        """A fresh copy of cell `name` of `path` (whole hierarchy) for this item."""
        ly = self.load(path)
        c = ly.cell(name)
        if c is None:
            sys.exit('drc_sheet.py: no cell %s in %s' % (name, path))
        new = self.ly.create_cell('%s__%s' % (item, name))
        new.copy_tree(c)
        return new, boundary(ly, c)

    def add(self, name, kind, parts, rules='', labels=()):
        """parts: list of (cell, Trans).  The item becomes cell I_<name>; pack() places it on a sheet.
        labels: (text, Box) in item coordinates, to say which pair a marker of a long item is at."""
        item = self.ly.create_cell('I_' + name)
        for c, t in parts:
            item.insert(db.CellInstArray(c.cell_index(), t))
        self.items.append({'name': name, 'kind': kind, 'cell': item, 'rules': rules, 'labels': list(labels),
                           'emitters': emitters(self.ly, item)})

    def pack(self, limit, sheets):
        """Put the items on sheets: each sheet holds at most `limit` npn13G2 emitters (the kit's per-chip rule
        npn13G2.bR).  At least `sheets` sheets (the cores that run them at once), more if the emitters need them;
        items in order of falling area, each to the sheet of least area that has room for its emitters (the
        sheets' DRC runs take about as long).  An item over the limit alone gets a sheet of its own (the kit's
        DRC then reports npn13G2.bR on it).  Returns [(top cell, [items], emitters)]."""
        for it in self.items:
            it['area'] = it['cell'].bbox().area()
        fit = [it for it in self.items if it['emitters'] <= limit]
        need = -(-sum(it['emitters'] for it in fit) // limit) if fit else 0
        bins = [[None, [], 0, 0] for _ in range(min(len(fit), max(sheets, need)))]
        for it in sorted(fit, key=lambda i: (-i['area'], i['name'])):
            room = [b for b in bins if b[2] + it['emitters'] <= limit]
            if not room:
                room = [[None, [], 0, 0]]
                bins.append(room[0])
            b = min(room, key=lambda b: (b[3], bins.index(b)))
            b[1].append(it); b[2] += it['emitters']; b[3] += it['area']
        bins = [b for b in bins if b[1]]
        for it in self.items:
            if it['emitters'] > limit:
                bins.append([None, [it], it['emitters'], it['area']])
        order = {id(it): k for k, it in enumerate(self.items)}
        for b in bins:                       # items on a sheet in the order they were made
            b[1].sort(key=lambda i: order[id(i)])
        for k, b in enumerate(bins, 1):
            top = self.ly.create_cell('rg_drc_sheet_%d' % k)
            y = 0
            for it in b[1]:
                bb = it['cell'].bbox()
                dy = y - bb.bottom
                top.insert(db.CellInstArray(it['cell'].cell_index(), db.Trans(-bb.left, dy)))
                it['box'] = bb.moved(-bb.left, dy)
                it['parts'] = [(text, lb.moved(-bb.left, dy)) for text, lb in it['labels']]
                y = it['box'].top + round(GAP_UM / self.ly.dbu)
            b[0] = top
        return bins

    def std_row(self, item, std_gds, x0, width):
        """Parts of one upright sg13g2_stdcell row from x0 over `width` (dbu), bottom edge at 0."""
        parts, x, k = [], x0, 0
        cache = {}
        while True:
            name = STD_ROW[k % len(STD_ROW)]
            if name not in cache:
                cache[name] = self.copy(std_gds, name, item)
            c, b = cache[name]
            if x + b.width() > x0 + width:
                break
            parts.append((c, db.Trans(0, False, x - b.left, -b.bottom)))
            x += b.width(); k += 1
        if STD_FILL not in cache:
            cache[STD_FILL] = self.copy(std_gds, STD_FILL, item)
        c, b = cache[STD_FILL]
        while x + b.width() <= x0 + width:
            parts.append((c, db.Trans(0, False, x - b.left, -b.bottom)))
            x += b.width()
        h = next(iter(cache.values()))[1].height() * self.ly.dbu
        if abs(h - ROW_H) > 1e-6:
            sys.exit('drc_sheet.py: sg13g2_stdcell row height %.3f, expected %.2f' % (h, ROW_H))
        return parts


def euler(nodes):
    """A walk through the complete directed graph on nodes (no loops) that uses every ordered pair
    (a, b), a != b, exactly once (Hierholzer; every node has in-degree = out-degree)."""
    out = {v: [w for w in reversed(nodes) if w != v] for v in nodes}
    stack, walk = [nodes[0]], []
    while stack:
        v = stack[-1]
        if out[v]:
            stack.append(out[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def build(a):
    sh = Sheet()
    cells = []
    for spec in a.cell:
        name, path = spec.split('=', 1)
        cells.append((name, path))
    for name, path in cells:
        it = 'solo_' + name
        c, b = sh.copy(path, name, it)
        sh.add(it, 'clean', [(c, db.Trans(0, False, 0, 0))])
        it = 'array_' + name
        c, b = sh.copy(path, name, it)
        w, h = b.width(), b.height()
        parts = []
        for r in range(3):
            for k in range(3):
                if r % 2 == 0:
                    t = db.Trans(0, False, k * w, r * h)
                else:
                    t = db.Trans(0, True, k * w, 2 * b.top + (r - 1) * h)
                parts.append((c, t))
        sh.add(it, 'clean', parts)
        it = 'stdrows_' + name
        c, b = sh.copy(path, name, it)
        parts = [(c, db.Trans(0, False, 0, 0))]
        parts += flip_rows(sh, it, a.stdcell_gds, b, b.top, above=True)
        parts += flip_rows(sh, it, a.stdcell_gds, b, b.bottom, above=False)
        sh.add(it, 'clean', parts)
    if len(cells) > 1:
        seq = euler(list(range(len(cells))))
        # one row: every ordered pair (a, b) of different cells abuts once, a left of b
        it = 'row_pairs'
        parts, labels, x, prev = [], [], 0, None
        copies = {}
        for k in seq:
            name, path = cells[k]
            if name not in copies:
                copies[name] = sh.copy(path, name, it)
            c, bb = copies[name]
            parts.append((c, db.Trans(0, False, x - bb.left, -bb.bottom)))
            box = db.Box(x, 0, x + bb.width(), bb.height())
            if prev is not None:       # the shared edge, 5 um either side
                labels.append(('%s|%s' % (prev[0], name), db.Box(x - EDGE, box.bottom, x + EDGE, max(box.top, prev[1].top))))
            prev = (name, box)
            x += bb.width()
        sh.add(it, 'clean', parts, labels=labels)
        # two columns, rows alternately upright and flipped: every ordered pair (a below, b above)
        # shares a VDD edge in one column and a VSS edge in the other
        for col, first_flipped in (('col_pairs_a', False), ('col_pairs_b', True)):
            parts, labels, y, prev = [], [], 0, None
            copies = {}
            for i, k in enumerate(seq):
                name, path = cells[k]
                if name not in copies:
                    copies[name] = sh.copy(path, name, col)
                c, bb = copies[name]
                flipped = (i % 2 == 1) != first_flipped
                t = db.Trans(0, True, -bb.left, y + bb.top) if flipped else db.Trans(0, False, -bb.left, y - bb.bottom)
                parts.append((c, t))
                box = db.Box(0, y, bb.width(), y + bb.height())
                if prev is not None:
                    edge = 'VDD' if flipped else 'VSS'   # a flipped cell sits on a VDD edge
                    labels.append(('%s/%s(%s)' % (name, prev[0], edge),
                                   db.Box(0, y - EDGE, max(box.right, prev[1].right), y + EDGE)))
                prev = (name, box)
                y += bb.height()
            sh.add(col, 'clean', parts, labels=labels)
    for spec in a.block or []:
        # a whole block (e.g. the routed PRBS macro, merged with its cells): one clean item, its only top cell
        name, path = spec.split('=', 1)
        ly = sh.load(path)
        tops = [c.name for c in ly.top_cells()]
        if len(tops) != 1:
            sys.exit('drc_sheet.py: %s must hold one top cell (has %s)' % (path, tops))
        it = 'block_' + name
        c, b = sh.copy(path, tops[0], it)
        sh.add(it, 'clean', [(c, db.Trans(0, False, 0, 0))])
    for spec in a.damaged or []:
        f = spec.split('=')
        if len(f) != 3:
            sys.exit('drc_sheet.py: --damaged wants NAME=GDS=RULE[,RULE..], got %r' % spec)
        name, path, rules = f
        ly = sh.load(path)
        tops = [c.name for c in ly.top_cells()]
        if len(tops) != 1:
            sys.exit('drc_sheet.py: %s must hold one top cell (has %s)' % (path, tops))
        it = 'damaged_' + name
        c, b = sh.copy(path, tops[0], it)
        sh.add(it, 'damaged', [(c, db.Trans(0, False, 0, 0))], rules)
    limit = read_limit(a)
    if limit < 1:
        sys.exit('drc_sheet.py: --max-emitters must be >= 1, got %d' % limit)
    bins = sh.pack(limit, a.sheets)
    if a.damage_split:                       # damaged splits, for verify's damage test only (never a CI sheet)
        bins = damage_split(sh, bins, a.damage_split)
    os.makedirs(a.out_dir, exist_ok=True)
    for old in glob.glob(os.path.join(a.out_dir, 'sheet_*.gds')) + glob.glob(os.path.join(a.out_dir, 'sheet_*.items')):
        os.remove(old)                       # never leave a sheet of an earlier split behind
    lst = []
    for top, its, n, _ in bins:
        name = top.name.replace('rg_drc_', '')
        opt = db.SaveLayoutOptions()
        opt.select_cell(top.cell_index())
        sh.ly.write(os.path.join(a.out_dir, name + '.gds'), opt)
        with open(os.path.join(a.out_dir, name + '.items'), 'w') as f:
            f.write('# DRC sheet %s (top %s, %d npn13G2 emitters, limit %d): item kind x0 y0 x1 y1 [expected rules] (um)\n'
                    % (name + '.gds', top.name, n, limit))
            for it in its:
                d = it['box'].to_dtype(sh.ly.dbu)
                f.write('%s %s %.3f %.3f %.3f %.3f %s\n' % (it['name'], it['kind'], d.left, d.bottom, d.right, d.top,
                                                          it['rules']))
            for it in its:
                for text, box in it['parts']:
                    d = box.to_dtype(sh.ly.dbu)
                    f.write('part %s %s %.3f %.3f %.3f %.3f\n' % (it['name'], text, d.left, d.bottom, d.right, d.top))
        lst.append('%s %s %d %d%s' % (name, top.name, len(its), n, '  OVER the limit' if n > limit else ''))
        print('drc sheet %s: %d items (%d damaged), %d npn13G2 emitters (limit %d)%s' % (
            name, len(its), sum(1 for i in its if i['kind'] == 'damaged'), n, limit,
            ': OVER the limit, the kit rule npn13G2.bR will fire' if n > limit else ''))
    with open(os.path.join(a.out_dir, 'sheets.txt'), 'w') as f:
        f.write('# sheet top items emitters (limit %d, npn13G2.bR; %d items)\n' % (limit, len(sh.items)))
        f.write('\n'.join(lst) + '\n')


def damage_split(sh, bins, how):
    """merge: every item on the first sheet (over the limit); drop: the last item on no sheet; twice: the first
    item also on the second sheet (a second copy of its cell)."""
    if how == 'merge':
        its = [it for b in bins for it in b[1]]
        bins = [[bins[0][0], its, sum(i['emitters'] for i in its), 0]]
    elif how == 'drop':
        bins[-1][1] = bins[-1][1][:-1]
        bins = [b for b in bins if b[1]]
    elif how == 'twice':
        it = dict(bins[0][1][0])
        c = sh.ly.create_cell(it['cell'].name + '_again')
        c.copy_tree(it['cell'])
        it['cell'] = c
        b = bins[1] if len(bins) > 1 else bins[0]    # a second sheet under the limit: only the duplicate is wrong
        b[1].append(it); b[2] += it['emitters']
    for top, its, n, _ in bins:              # place again on the sheets' tops
        top.clear_insts()
        y = 0
        for it in its:
            bb = it['cell'].bbox()
            dy = y - bb.bottom
            top.insert(db.CellInstArray(it['cell'].cell_index(), db.Trans(-bb.left, dy)))
            it['box'] = bb.moved(-bb.left, dy)
            it['parts'] = [(text, lb.moved(-bb.left, dy)) for text, lb in it['labels']]
            y = it['box'].top + round(GAP_UM / sh.ly.dbu)
    return bins


def expected_items(a):
    """The item names build makes from these arguments."""
    names = []
    cells = [c.split('=', 1)[0] for c in a.cell or []]
    for c in cells:
        names += ['solo_' + c, 'array_' + c, 'stdrows_' + c]
    if len(cells) > 1:
        names += ['row_pairs', 'col_pairs_a', 'col_pairs_b']
    names += ['block_' + b.split('=', 1)[0] for b in a.block or []]
    names += ['damaged_' + d.split('=', 1)[0] for d in a.damaged or []]
    return names


def overlimit(a):
    """Damaged item for the split itself: the npn13G2 device cell of the --gds layouts holding the most emitters
    (none in sub-cells) tiled until the layout holds limit + 1 emitters or more.  build puts it on a sheet
    of its own; the kit's DRC must report npn13G2.bR on it and the judge must give that marker to the item."""
    limit = read_limit(a)
    best = None
    for path in a.gds:          # the device with the most emitters (fewest copies: the cheapest DRC run)
        src = db.Layout()
        src.read(path)
        for c in src.each_cell():
            n = emitters(src, c)
            if n and all(emitters(src, src.cell(ci)) == 0 for ci in c.each_child_cell()):
                if best is None or n > best[1] or (n == best[1] and c.name < best[0].name):
                    best = (c, n, src)
    if best is None:
        sys.exit('drc_sheet.py: %s hold no npn13G2 emitter (EmWind 33/0 in TRANS 26/0)' % ' '.join(a.gds))
    c, n, src = best
    need = limit // n + 1
    cols = int(need ** 0.5) + 1
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell('rg_emitters_over_limit')
    dev = ly.create_cell('rg_emitters_over_limit__' + c.name)
    dev.copy_tree(c)
    bb = dev.bbox()
    for k in range(need):
        top.insert(db.CellInstArray(dev.cell_index(), db.Trans(-bb.left + (k % cols) * bb.width(),
                                                               -bb.bottom + (k // cols) * bb.height())))
    top.shapes(ly.layer(*PRB)).insert(top.bbox())
    total = emitters(ly, top)
    if total <= limit:
        sys.exit('drc_sheet.py: over-limit layout holds only %d emitters (limit %d)' % (total, limit))
    ly.write(a.out)
    print('over-limit layout %s: %d x %s (%d emitters each) = %d npn13G2 emitters, limit %d' % (
        a.out, need, c.name, n, total, limit))


def read_limit(a):
    if getattr(a, 'max_emitters', None) is not None:
        return a.max_emitters
    t = {}
    for line in open(a.template):
        f = line.split('#', 1)[0].split()
        if len(f) == 2:
            t[f[0]] = f[1]
    if 'npn13g2_emitters_per_chip_max' not in t:
        sys.exit('drc_sheet.py: %s has no npn13g2_emitters_per_chip_max (rulegrid template)' % a.template)
    return int(t['npn13g2_emitters_per_chip_max'])


def flip_rows(sh, it, std_gds, b, y, above):
    """A row of kit cells flipped about x. above: its bottom edge (the kit's VDD) on y;
    below: its top edge (the kit's VSS) on y."""
    parts = []
    row = sh.std_row(it + ('_up' if above else '_dn'), std_gds, b.left, b.width())
    h = round(ROW_H / sh.ly.dbu)
    for c, t in row:
        # upright placement t puts the row in [0, h]; mirror about x and shift
        dy = y + h if above else y
        parts.append((c, db.Trans(0, True, t.disp.x, dy - t.disp.y)))
    return parts


def verify(a):
    """The split, checked from the written files (no DRC run): every sheet listed in sheets.txt exists, its emitters
    counted again from its GDS are at or under the limit (or it holds one damaged item that expects npn13G2.bR), and
    every item is on exactly one sheet; with --expect-items, the items are exactly those of that list."""
    limit = read_limit(a)
    listed = [l.split()[0] for l in open(os.path.join(a.dir, 'sheets.txt')) if l.strip() and not l.startswith('#')]
    seen, bad = {}, []
    for name in listed:
        ly = db.Layout()
        ly.read(os.path.join(a.dir, name + '.gds'))
        tops = ly.top_cells()
        n = emitters(ly, tops[0]) if len(tops) == 1 else -1
        its = [l.split() for l in open(os.path.join(a.dir, name + '.items'))
               if l.strip() and not l.startswith('#') and not l.startswith('part ')]
        for f in its:
            seen.setdefault(f[0], []).append(name)
        over_ok = len(its) == 1 and its[0][1] == 'damaged' and len(its[0]) == 7 and 'npn13G2.bR' in its[0][6].split(',')
        ok = len(tops) == 1 and (n <= limit or over_ok)
        print('verify %s: %d items, %d npn13G2 emitters (limit %d)%s: %s' % (
            name, len(its), n, limit, ' over, a lone damaged item expecting npn13G2.bR' if n > limit and over_ok else '',
            'ok' if ok else 'FAIL'))
        if not ok:
            bad.append(name)
    twice = sorted(k for k, v in seen.items() if len(v) > 1)
    if twice:
        print('verify: item(s) on more than one sheet: %s' % ' '.join(twice)); bad.append('twice')
    if a.cell:
        want = set(expected_items(a))
        if set(seen) != want:
            print('verify: items missing: %s; unexpected: %s' % (' '.join(sorted(want - set(seen))) or '-',
                                                                  ' '.join(sorted(set(seen) - want)) or '-'))
            bad.append('items')
    print('verify %s: %d sheets, %d items: %s' % (a.dir, len(listed), len(seen), 'FAIL' if bad else 'PASS'))
    return 1 if bad else 0


# ----------------------------------------------------------------------------------------- judge

NUM = r'-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?'
PT = re.compile(r'(%s),(%s)' % (NUM, NUM))


def marker_boxes(value_text):
    pts = [(float(x), float(y)) for x, y in PT.findall(value_text)]
    if not pts:
        return None
    xs, ys = [p[0] for p in pts], [p[1] for p in pts]
    return db.DBox(min(xs), min(ys), max(xs), max(ys))


def judge(a):
    items = []
    parts = []
    for n, line in enumerate(open(a.items), 1):
        if line.startswith('#') or not line.strip():
            continue
        f = line.split()
        if f[0] == 'part':
            if len(f) != 7:
                sys.exit('%s:%d: expected part item label x0 y0 x1 y1' % (a.items, n))
            parts.append((f[1], f[2], db.DBox(*map(float, f[3:7]))))
            continue
        if len(f) not in (6, 7):
            sys.exit('%s:%d: expected item kind x0 y0 x1 y1 [rules]' % (a.items, n))
        rules = f[6].split(',') if len(f) == 7 else []
        items.append({'name': f[0], 'kind': f[1], 'box': db.DBox(*map(float, f[2:6])),
                      'rules': rules, 'markers': {}})
    by_name = {i['name']: i for i in items}
    # owner item of every cell of the sheet
    ly = db.Layout()
    ly.read(a.layout)
    tops = ly.top_cells()
    if len(tops) != 1:
        sys.exit('judge: %s must hold one top cell (has %s)' % (a.layout, [c.name for c in tops]))
    top = tops[0].name
    n_emitters = emitters(ly, tops[0])
    owner = {}
    for it in items:
        c = ly.cell('I_' + it['name'])
        if c is None:
            sys.exit('judge: item cell I_%s missing from %s' % (it['name'], a.layout))
        owner[c.name] = it['name']
        for ci in c.called_cells():
            owner[ly.cell(ci).name] = it['name']
    dbs = glob.glob(os.path.join(a.run_dir, '*.lyrdb'))
    if not dbs:
        print('DRC sheet: ERROR no result database in %s' % a.run_dir)
        return 2
    unattributed = []
    total = 0
    for path in dbs:
        root = ET.parse(path).getroot()
        for m in root.findall('./items/item'):
            total += 1
            cat = (m.findtext('category') or '?').strip().strip("'")
            cell = (m.findtext('cell') or '').strip().strip("'")
            # deep-mode DRC reports a marker in a cell variant (name:1, name:r0, name:m0, ...) in that variant's own
            # coordinates: its owner is the base cell's item, never found by position
            base = re.sub(r':[a-z]*\d+$', '', cell)
            boxes = [marker_boxes(v.text or '') for v in m.findall('./values/value')]
            boxes = [b for b in boxes if b is not None]
            target = None
            if base in owner:
                target = owner[base]
            else:
                for it in items:
                    if boxes and all(it['box'].enlarged(db.DVector(1, 1)).contains(b.p1) and
                                     it['box'].enlarged(db.DVector(1, 1)).contains(b.p2) for b in boxes):
                        target = it['name']
                        break
            if target is None:
                unattributed.append('%s in %s at %s' % (cat, cell, boxes[:1]))
                continue
            mk = by_name[target]['markers']
            mk[cat] = mk.get(cat, 0) + 1
            if cell == top:                  # top-level coordinates: say which pair of a long item
                for item, text, pb in parts:
                    if item == target and boxes and any(pb.overlaps(b) or pb.contains(b.center()) for b in boxes):
                        by_name[target].setdefault('where', set()).add(text)
    bad = []
    lines = []
    for it in items:
        n = sum(it['markers'].values())
        desc = ', '.join('%s=%d' % kv for kv in sorted(it['markers'].items())) or 'none'
        if it['kind'] == 'clean':
            ok = n == 0
            verdict = 'clean' if ok else 'FAIL %d marker(s): %s' % (n, desc)
            if not ok and it.get('where'):
                verdict += ' at ' + ' '.join(sorted(it['where']))
        else:
            missing = [r for r in it['rules'] if r not in it['markers']]
            ok = n >= 1 and not missing
            verdict = ('caught (%s)' % desc) if ok else \
                'NOT CAUGHT (markers: %s; expected rule(s) missing: %s)' % (desc, ','.join(missing) or '-')
        if not ok:
            bad.append(it['name'])
        lines.append('%-7s %-48s %s' % (it['kind'], it['name'], verdict))
    for u in unattributed:
        lines.append('UNATTRIBUTED marker: %s' % u)
    head = 'DRC sheet %s: %d items, %d npn13G2 emitters, %d markers, %d unattributed, %d item(s) failing' % (
        os.path.relpath(a.layout), len(items), n_emitters, total, len(unattributed), len(bad))
    report = os.path.join(a.run_dir, 'sheet_report.txt')
    with open(report, 'w') as f:
        f.write(head + '\n' + '\n'.join(lines) + '\n')
    print('\n'.join(lines))
    if bad or unattributed:
        print(head + ': FAIL (%s)' % ', '.join(bad + (['unattributed'] if unattributed else [])))
        return 1
    print(head + ': PASS')
    return 0


def selftest(a):
    """The judge must fail a marker put into a clean item's box, and a marker outside every box:
    copies of the real run's databases with one extra marker each, judged again."""
    import copy, shutil, subprocess, tempfile
    items = [l.split() for l in open(a.items) if l.strip() and not l.startswith('#') and not l.startswith('part ')]
    clean = [f for f in items if f[1] == 'clean']
    f = (clean or items)[len(clean or items) // 2]
    x0, y0, x1, y1 = map(float, f[2:6])
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    far = max(float(i[4]) for i in items) + 100.0
    ly = db.Layout()
    ly.read(a.layout)
    top = ly.top_cells()[0].name
    ok = True
    cases = [('outside every item', (far, far), 'UNATTRIBUTED', top)]
    if clean:        # a sheet of damaged items only (e.g. the one over the emitter limit) has no clean item to spoil
        cases.insert(0, ('in the clean item %s' % f[0], (cx, cy), f[0], top))
        # deep mode: a marker in a mirrored variant of the item's cell, in the variant's own coordinates (outside
        # every item box of the sheet): it belongs to that item, not to whatever item those coordinates fall in
        cases.insert(1, ('in a variant I_%s:m0 of the clean item, local coordinates' % f[0], (far, far), f[0],
                         'I_%s:m0' % f[0]))
    for what, (px, py), expect, in_cell in cases:
        tmp = tempfile.mkdtemp(prefix='sheet_selftest_', dir=os.path.dirname(os.path.abspath(a.items)))
        dbs = glob.glob(os.path.join(a.run_dir, '*.lyrdb'))
        for k, path in enumerate(dbs):
            tree = ET.parse(path)
            root = tree.getroot()
            if k == 0:
                its = root.find('./items')
                cell = root.find('./cells/cell/name')
                it = ET.SubElement(its, 'item')
                ET.SubElement(it, 'category').text = "'selftest.marker'"
                ET.SubElement(it, 'cell').text = in_cell
                vals = ET.SubElement(it, 'values')
                ET.SubElement(vals, 'value').text = 'box: (%.3f,%.3f;%.3f,%.3f)' % (px, py, px + 0.1, py + 0.1)
            tree.write(os.path.join(tmp, os.path.basename(path)))
        r = subprocess.run([sys.executable, os.path.abspath(__file__), 'judge', '--items', a.items,
                            '--run-dir', tmp, '--layout', a.layout], capture_output=True, text=True)
        out = r.stdout
        caught = r.returncode == 1 and (('FAIL' in out and expect in out.split('FAIL (')[-1]) if expect != 'UNATTRIBUTED'
                                        else 'UNATTRIBUTED marker' in out)
        print('selftest: a marker %s: %s' % (what, 'CAUGHT' if caught else 'NOT CAUGHT (judge exit %d)' % r.returncode))
        ok = ok and caught
        shutil.rmtree(tmp, ignore_errors=True)
    return 0 if ok else 1


def main():
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest='cmd', required=True)
    b = sub.add_parser('build')
    b.add_argument('--out-dir', required=True, help='writes sheet_<k>.gds, sheet_<k>.items and sheets.txt here')
    g = b.add_mutually_exclusive_group(required=True)
    g.add_argument('--template', help='rulegrid template output: npn13g2_emitters_per_chip_max is the limit per sheet')
    g.add_argument('--max-emitters', type=int, help='the limit per sheet, given (damage test: a sheet over the limit)')
    b.add_argument('--sheets', type=int, default=1, help='at least this many sheets (run at once: make -j)')
    b.add_argument('--damage-split', choices=['merge', 'drop', 'twice'], help='a damaged split for verify to catch')
    b.add_argument('--stdcell-gds', required=True)
    b.add_argument('--cell', action='append', required=True)
    b.add_argument('--damaged', action='append')
    b.add_argument('--block', action='append', help='NAME=GDS: a whole block as one clean item')
    o = sub.add_parser('overlimit')
    o.add_argument('--gds', required=True, nargs='+', help='layouts holding npn13G2 devices (the cells)')
    o.add_argument('--template', required=True, help='rulegrid template output (npn13g2_emitters_per_chip_max)')
    o.add_argument('--out', required=True)
    v = sub.add_parser('verify')
    v.add_argument('--dir', required=True, help='the build --out-dir')
    v.add_argument('--template', required=True, help='rulegrid template output (npn13g2_emitters_per_chip_max)')
    v.add_argument('--cell', action='append', help='the build arguments: every item they make must be on one sheet')
    v.add_argument('--damaged', action='append')
    v.add_argument('--block', action='append')
    v.add_argument('--stdcell-gds')
    j = sub.add_parser('judge')
    j.add_argument('--items', required=True)
    j.add_argument('--run-dir', required=True)
    j.add_argument('--layout', required=True)
    t = sub.add_parser('selftest')
    t.add_argument('--items', required=True)
    t.add_argument('--run-dir', required=True)
    t.add_argument('--layout', required=True)
    a = ap.parse_args()
    sys.exit({'build': build, 'overlimit': overlimit, 'verify': verify, 'judge': judge, 'selftest': selftest}[a.cmd](a))


if __name__ == '__main__':
    main()
