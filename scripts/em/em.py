#!/usr/bin/env python3
"""em: current (electromigration) check of a final cell GDS against per-net current budgets.

  em.py --gds G --cell C --access A --budget B --template T [--placement P --sym S] [--report R]

Independent of the router's arithmetic: it reads only the GDS (geometry), the .access sidecar and the
pin labels (to NAME the nets), the budget file (`<net> <mA>` per line) and the kit's current limits
as `rulegrid template` prints them (em_<layer>_narrow_ma / _wide_from / _ma_per_um, em_<cut>_ma_per_cut).

What it checks (docs/em.md explains why):
  * Nets are found from the geometry: Metal1-Metal3 shapes joined by Via1/Via2 cuts (Cont reaches no
    modelled layer below). A net is named by the pin labels (text, datatype 25) and access points on it;
    two names on one net (a short) is an error.
  * The current path of a net: every shape is a node; nodes that are neither a terminal (pin label,
    access point, device contact inside a PCell) nor between two terminals are pruned as dead ends
    (a ring tie, a filler stub) - they carry no DC current.
  * Routed metal (shapes of the cell itself, not of the kit's PCells) on the current path of a net
    with budget I mA: every part of it at least I / ma_per_um wide when I exceeds narrow_ma
    (KLayout width check on the merged path metal of each layer). Parallel strands are not summed.
  * Every cluster of routed cuts (cuts of one layer joining the same metal polygon below and the
    same above, or for Cont the same Metal1 polygon and the same Activ/GatPoly polygon) on the
    path: cuts x ma_per_cut >= I.
  * Inside a PCell (the kit's device): the net's current is shared by the device's strips (fingers)
    on that net: k strips each carry I / k, so each strip's contacts x ma_per_cut >= I / k and each
    strip's Metal1 width carries I / k. A contact bar counts as the number of minimum contacts
    that fit on it at minimum pitch.  The HBT PCell's contacts are the kit's device, rated as a whole
    (ICMAX, checked by bench/budget's budget-check), not here; its straps and plates, like every PCell's
    metal, are checked only for the current that runs along them (from the last cut to where the route
    leaves: lateral_bound), not for the terminal current that comes up through the contacts beneath
    and leaves through the vias on them (docs/em.md, "PCell terminal metal").
Exit 0: every budgeted net holds.  1: a violation (each printed with net, layer, position, numbers).
2: bad input (file:line named).
"""
import argparse, os, re, sys
import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'checks'))
from cellio import Sidecar  # noqa: E402

METALS = {'Metal1': (8, 0), 'Metal2': (10, 0), 'Metal3': (30, 0)}
CUTS = {'Cont': ((6, 0), None, 'Metal1'), 'Via1': ((19, 0), 'Metal1', 'Metal2'),
        'Via2': ((29, 0), 'Metal2', 'Metal3')}
BELOW_CONT = [(1, 0), (5, 0)]        # Activ, GatPoly: only to group contacts, not a net layer
PIN_DT = 25
EMWIND = (33, 0)                     # npn13G2 emitter window: marks an HBT PCell, one polygon per emitter
CONT_SIZE_UM = 0.16                  # Cnt.a, Cnt.b of the kit: used only to count a contact bar
CONT_SPACE_UM = 0.18
ENCLOSURE_DBU = 100                  # metal within 0.10 um of a cut (the kit's end caps are 0.05) belongs to the via


def die(msg):
    print('em.py: ERROR ' + msg)
    sys.exit(2)


def read_limits(path):
    lim = {}
    for n, line in enumerate(open(path), 1):
        f = line.split('#', 1)[0].split()
        if not f or not f[0].startswith('em_'):
            continue
        if len(f) != 2:
            die('%s:%d: expected "key value": %r' % (path, n, line.rstrip()))
        try:
            lim[f[0]] = float(f[1])
        except ValueError:
            die('%s:%d: not a number: %r' % (path, n, f[1]))
    need = ['em_%s_%s' % (m, k) for m in METALS for k in ('narrow_ma', 'wide_from', 'ma_per_um')]
    need += ['em_%s_ma_per_cut' % c for c in CUTS]
    miss = [k for k in need if k not in lim]
    if miss:
        die('%s: missing current limit(s) %s (rulegrid template prints them)' % (path, ' '.join(miss)))
    return lim


def read_budget(path):
    """Net budgets '<net> <mA>' and terminal budgets '<device>.<terminal> <mA>' (bench/budget/budget.py)."""
    b, t = {}, {}
    for n, line in enumerate(open(path), 1):
        f = line.split('#', 1)[0].split()
        if not f:
            continue
        if len(f) != 2:
            die('%s:%d: expected "<net> <mA>": %r' % (path, n, line.rstrip()))
        try:
            v = float(f[1])
        except ValueError:
            die('%s:%d: current %r is not a number' % (path, n, f[1]))
        if v < 0 or v != v:
            die('%s:%d: current %r must be >= 0' % (path, n, f[1]))
        d = t if '.' in f[0] else b
        if f[0] in d:
            die('%s:%d: %s listed twice' % (path, n, f[0]))
        d[f[0]] = v
    return b, t


def required_width_um(lim, layer, ma):
    if ma <= lim['em_%s_narrow_ma' % layer]:
        return 0.0
    return max(ma / lim['em_%s_ma_per_um' % layer], lim['em_%s_wide_from' % layer])


def metal_capacity(lim, layer, w_um):
    # as tech::wire_current_ma: ma_per_um x w above wide_from, narrow_ma below
    if w_um > lim['em_%s_wide_from' % layer]:
        return w_um * lim['em_%s_ma_per_um' % layer]
    return lim['em_%s_narrow_ma' % layer]


def cut_equivalents(poly, dbu):
    """Minimum-size contacts that fit on a cut polygon at minimum pitch (1 for a plain cut)."""
    b = poly.bbox()
    pitch = CONT_SIZE_UM + CONT_SPACE_UM

    def n(l_um):
        return max(1, int((l_um + CONT_SPACE_UM) / pitch + 1e-9))
    return n(b.width() * dbu) * n(b.height() * dbu)


def read_devices(placement, sym):
    """PCell instance origin (dbu) -> device name (from the .placement sidecar), and (device, net) ->
    the device's terminals on that net (from the symbolic source's 'net DEV.TERM NET' lines)."""
    at, terms = {}, {}
    if placement:
        for n, line in enumerate(open(placement), 1):
            f = line.split('#', 1)[0].split()
            if len(f) >= 5 and f[0] == 'instance':
                try:
                    at[(int(f[3]), int(f[4]))] = f[1]
                except ValueError:
                    die('%s:%d: bad instance origin %r' % (placement, n, line.rstrip()))
    if sym:
        for line in open(sym):
            f = line.split('#', 1)[0].split()
            if len(f) == 3 and f[0] == 'net' and '.' in f[1]:
                dev, term = f[1].split('.', 1)
                terms.setdefault((dev, f[2]), []).append(f[1])
    return at, terms


class Node:
    __slots__ = ('id', 'kind', 'layer', 'region', 'inst', 'ncuts', 'terminal', 'names', 'alive', 'access', 'label')

    def __init__(self, i, kind, layer, region, inst=None, ncuts=0):
        self.id, self.kind, self.layer, self.region, self.inst, self.ncuts = i, kind, layer, region, inst, ncuts
        self.terminal = False
        self.names = set()
        self.alive = True
        self.access = []       # device terminals (sidecar access points) on this node
        self.label = False     # a pin label or a rail: may carry the whole budget


class Graph:
    def __init__(self):
        self.nodes = []
        self.adj = []

    def add(self, *a, **k):
        n = Node(len(self.nodes), *a, **k)
        self.nodes.append(n)
        self.adj.append(set())
        return n

    def link(self, a, b):
        if a is not b:
            self.adj[a.id].add(b.id)
            self.adj[b.id].add(a.id)


def touching(ra, rb):
    if not ra.bbox().enlarged(1, 1).overlaps(rb.bbox()):
        return False
    return not (ra.sized(1) & rb).is_empty()


def build_graph(ly, top):
    """Nodes: routed metal shapes ('wire'), merged PCell metal per instance ('dev'),
    cut clusters ('cut' routed, 'devcut' inside a PCell)."""
    g = Graph()
    g.npn = {}                        # instance tag -> Nx (emitter windows) for HBT PCells
    g.inst_trans = {}
    li = {}
    for name, (l, d) in list(METALS.items()) + [(k, v[0]) for k, v in CUTS.items()]:
        li[name] = ly.find_layer(l, d)
    below = db.Region()
    for l, d in BELOW_CONT:
        i = ly.find_layer(l, d)
        if i is not None:
            below += db.Region(top.begin_shapes_rec(i))
    below.merge()
    by_layer = {m: [] for m in METALS}
    # routed metal: one node per shape of the cell itself
    for m in METALS:
        if li[m] is None:
            continue
        for s in top.shapes(li[m]).each():
            if s.is_box() or s.is_polygon() or s.is_path():
                by_layer[m].append(g.add('wire', m, db.Region(s.polygon)))
    # PCell metal: merged per instance
    insts = []
    for inst in top.each_inst():
        for k, t in enumerate(inst.each_trans() if inst.is_regular_array() else [inst.cplx_trans]):
            tag = '%s#%d' % (inst.cell.name, len(insts))
            insts.append((tag, inst, t))
            g.inst_trans[tag] = t
            ew = ly.find_layer(*EMWIND)
            if ew is not None:
                nx = db.Region(inst.cell.begin_shapes_rec(ew)).merged().count()
                if nx:
                    g.npn[tag] = nx
    for tag, inst, t in insts:
        for m in METALS:
            if li[m] is None:
                continue
            r = db.Region(inst.cell.begin_shapes_rec(li[m])).transformed(t).merged()
            for p in r.each():
                by_layer[m].append(g.add('dev', m, db.Region(p), inst=tag))
    # same-layer connections
    for m, nodes in by_layer.items():
        for i, a in enumerate(nodes):
            for b in nodes[i + 1:]:
                if touching(a.region, b.region):
                    g.link(a, b)
    # merged metal (all of it) to group cuts
    merged = {}
    for m in METALS:
        merged[m] = list(db.Region(top.begin_shapes_rec(li[m])).merged().each()) if li[m] is not None else []

    def poly_id(m, box):
        for k, p in enumerate(merged[m]):
            if p.bbox().overlaps(box) and not (db.Region(p) & db.Region(box)).is_empty():
                return k
        return None

    below_polys = list(below.each())

    def own_id(own, m, box):
        for k, p in enumerate(own.get(m, [])):
            if p.bbox().overlaps(box) and not (db.Region(p) & db.Region(box)).is_empty():
                return k
        return None

    def below_id(box):
        for k, p in enumerate(below_polys):
            if p.bbox().overlaps(box) and not (db.Region(p) & db.Region(box)).is_empty():
                return k
        return None

    def add_cuts(cutname, shapes_iter, kind, inst, own=None):
        _, lo, hi = CUTS[cutname]
        groups = {}
        for p in shapes_iter:
            b = p.bbox()
            if own is not None:      # a PCell's cuts: grouped by the device's own metal (its strips)
                key = (own_id(own, lo, b) if lo else ('sub', below_id(b)), own_id(own, hi, b))
            else:
                key = (poly_id(lo, b) if lo else ('sub', below_id(b)), poly_id(hi, b))
            groups.setdefault(key, []).append(p)
        for key, polys in sorted(groups.items(), key=lambda kv: str(kv[0])):
            r = db.Region()
            for p in polys:
                r.insert(p)
            n = sum(cut_equivalents(p, ly.dbu) for p in r.merged().each())
            node = g.add(kind, cutname, r, inst=inst, ncuts=n)
            for m in (lo, hi):
                if m is None:
                    continue
                for w in by_layer[m]:
                    if touching(w.region, r):
                        g.link(node, w)
    for c in CUTS:
        if li[c] is None:
            continue
        routed = [s.polygon for s in top.shapes(li[c]).each() if s.is_box() or s.is_polygon()]
        add_cuts(c, routed, 'cut', None)
        for tag, inst, t in insts:
            r = db.Region(inst.cell.begin_shapes_rec(li[c])).transformed(t)
            if not r.is_empty():
                own = {m: list(db.Region(inst.cell.begin_shapes_rec(li[m])).transformed(t).merged().each())
                       for m in METALS if li[m] is not None}
                add_cuts(c, list(r.merged().each()), 'devcut', tag, own)
    return g, by_layer


def components(g):
    comp = [-1] * len(g.nodes)
    k = 0
    for n in g.nodes:
        if comp[n.id] >= 0:
            continue
        stack = [n.id]
        comp[n.id] = k
        while stack:
            i = stack.pop()
            for j in g.adj[i]:
                if comp[j] < 0:
                    comp[j] = k
                    stack.append(j)
        k += 1
    return comp, k


def node_at(g, layer, pt, kinds):
    box = db.Box(pt, pt).enlarged(1, 1)
    hits = [n for n in g.nodes if n.layer == layer and n.kind in kinds and n.region.bbox().overlaps(box)
            and not (n.region & db.Region(box)).is_empty()]
    return hits


def leaf_prune(g):
    deg = [sum(1 for j in a if g.nodes[j].alive) for a in g.adj]
    stack = [n.id for n in g.nodes if n.alive and not n.terminal and deg[n.id] <= 1]
    while stack:
        i = stack.pop()
        n = g.nodes[i]
        if not n.alive:
            continue
        n.alive = False
        for j in g.adj[i]:
            if g.nodes[j].alive:
                deg[j] -= 1
                if deg[j] <= 1 and not g.nodes[j].terminal:
                    stack.append(j)


def blocks(g):
    """Biconnected components (as node-id sets) of the alive subgraph (iterative Tarjan)."""
    disc, low, out = {}, {}, []
    t = 0
    for root in (n.id for n in g.nodes if n.alive):
        if root in disc:
            continue
        disc[root] = low[root] = t; t += 1
        stack = [(root, -1, iter(g.adj[root]))]
        estack = []
        while stack:
            v, parent, it = stack[-1]
            advanced = False
            for w in it:
                if not g.nodes[w].alive or w == parent:
                    continue
                if w not in disc:
                    disc[w] = low[w] = t; t += 1
                    estack.append((v, w))
                    stack.append((w, v, iter(g.adj[w])))
                    advanced = True
                    break
                elif disc[w] < disc[v]:
                    estack.append((v, w))
                    low[v] = min(low[v], disc[w])
            if advanced:
                continue
            stack.pop()
            if stack:
                u = stack[-1][0]
                low[u] = min(low[u], low[v])
                if low[v] >= disc[u]:
                    comp = set()
                    while estack:
                        e = estack.pop()
                        comp.update(e)
                        if e == (u, v):
                            break
                    out.append(comp)
    return out


def prune(g):
    """Keep only what lies on a path between two terminals: drop dead-end branches and dead-end
    blocks (a ring of metal hanging off the net at one point carries no current)."""
    while True:
        leaf_prune(g)
        bl = blocks(g)
        count = {}
        for b in bl:
            for v in b:
                count[v] = count.get(v, 0) + 1
        changed = False
        for b in bl:
            cuts = [v for v in b if count[v] > 1]
            if len(cuts) == 1 and not any(g.nodes[v].terminal for v in b if v != cuts[0]):
                for v in b:
                    if v != cuts[0]:
                        g.nodes[v].alive = False
                changed = True
        if not changed:
            return


def reach_capacity(g, ids, stack, seen, cap):
    """Sum of the terminal capacities of every node of ids reachable from the nodes on stack without passing a
    node already in seen (seen grows by what is reached; the stack's own nodes count)."""
    acc = 0.0
    while stack:
        i = stack.pop()
        acc += cap.get(i, 0.0)
        for j in g.adj[i]:
            if j in ids and j not in seen:
                seen.add(j)
                stack.append(j)
    return acc


def flow_bounds(g, alive, cap, total):
    """Upper bound of the current through each node of one net: remove the node, the rest falls
    into sides; at most (sum of the sides' terminal capacities + the node's own, less the largest)
    can pass.  A node that does not split the net (on a loop) gets what can pass its block."""
    ids = set(n.id for n in alive)
    out = {}
    for n in alive:
        seen = {n.id}
        sides = []
        for start in g.adj[n.id]:
            if start not in ids or start in seen:
                continue
            seen.add(start)
            sides.append(reach_capacity(g, ids, [start], seen, cap))
        loop = any(j in ids for j in g.adj[n.id]) and len(sides) == 1 and \
            sum(1 for j in g.adj[n.id] if j in ids) > 1
        if loop:
            out[n.id] = None          # on a loop: bounded by its block, below
            continue
        parts = sides + [cap.get(n.id, 0.0)]
        out[n.id] = min(total, sum(parts) - max(parts))
    # A node on a loop: the current through its biconnected block.  Parts: what hangs off each of the
    # block's articulation nodes outside it, and each terminal inside it; at most (sum - largest) enters.
    if any(v is None for v in out.values()):
        count = {}
        bl = [b for b in blocks(g) if b & ids]
        for b in bl:
            for v in b:
                count[v] = count.get(v, 0) + 1
        for b in bl:
            if not any(out.get(v, 0) is None for v in b):
                continue
            parts = [cap.get(v, 0.0) for v in b if cap.get(v, 0.0) > 0]
            for a in b:
                if count.get(a, 0) < 2:
                    continue
                seen = set(b)
                stack = [j for j in g.adj[a] if j in ids and j not in b]
                seen.update(stack)
                parts.append(reach_capacity(g, ids, stack, seen, cap))
            bound = min(total, sum(parts) - max(parts)) if parts else 0.0
            for v in b:
                if out.get(v, 0) is None:
                    out[v] = bound
        for k, v in out.items():
            if v is None:
                out[k] = total
    return out


def free_stretch(shape, span, exits):
    """Along the long axis of the box shape: (longest stretch of span's extent that no exit box covers, that extent),
    in database units. The extent is <= 0 when span has no length along that axis."""
    horiz = shape.width() >= shape.height()
    lo, hi = (span.left, span.right) if horiz else (span.bottom, span.top)
    if hi <= lo:
        return 0, hi - lo
    ivs = sorted((e.left, e.right) if horiz else (e.bottom, e.top) for e in exits)
    gaps, x = [], lo
    for a, b in ivs:
        if a > x:
            gaps.append(min(a, hi) - x)
        x = max(x, b)
        if x >= hi:
            break
    if x < hi:
        gaps.append(hi - x)
    return max([0] + gaps), hi - lo


def lateral_bound(g, n, alive, cap):
    """Current along a PCell strip (device metal): its contacts (below) spread the strip's current over
    their extent; it leaves where routed metal of the same layer or a routed cut touches the strip.
    At most share x (longest stretch of the contact extent not over an exit) / (contact extent) flows
    along the strip past an exit's edge; 0 when exits cover the whole contact row."""
    ids = set(x.id for x in alive)
    conts = [g.nodes[j] for j in g.adj[n.id] if j in ids and g.nodes[j].kind == 'devcut']
    if not conts:
        return 0.0
    share = sum(cap.get(c.id, 0.0) for c in conts)
    cb = db.Box()
    for c in conts:
        cb += c.region.bbox()
    exits = []
    for j in g.adj[n.id]:
        e = g.nodes[j]
        if j not in ids or e.kind not in ('wire', 'cut', 'rail'):
            continue
        eb = (e.region & n.region).bbox() if e.kind != 'cut' else e.region.bbox()
        if eb.empty():
            eb = e.region.bbox()
        exits.append(eb)
    longest, extent = free_stretch(n.region.bbox(), cb, exits)
    if extent <= 0 or not exits:
        return share
    return share * longest / extent


def landing_pad_bound(g, n, alive, through):
    """A routed shape on a device's own metal: a pad on an HBT strap or a resistor head (same layer), or a
    pad over an emitter plate reached by an array of cuts from it.  The current comes in over the entry
    (the overlap with the device metal, or the entry cuts) and leaves where cuts to other metal or other
    routed shapes of the layer touch the pad: along the pad flows at most
    through x (longest stretch of the entry not under an exit) / (entry length).
    None when the shape is no such pad."""
    ids = set(x.id for x in alive)
    entry, exits = db.Region(), []
    for j in g.adj[n.id]:
        d = g.nodes[j]
        if j not in ids:
            continue
        if d.kind == 'dev' and d.layer == n.layer:
            entry += d.region & n.region
        elif d.kind == 'cut' and any(g.nodes[k].kind == 'dev' and g.nodes[k].layer != n.layer
                                     for k in g.adj[j]):   # (an HBT's plate may be pruned: the access is the cut)
            entry += d.region
        elif d.kind == 'cut':
            exits.append(d.region.bbox())
        elif d.kind in ('wire', 'rail') and d.layer == n.layer:
            ov = (d.region & n.region)
            exits.append(ov.bbox() if not ov.is_empty() else d.region.bbox())
    entry.merge()
    if entry.is_empty() or entry.area() == 0 or not exits:
        return None
    longest, extent = free_stretch(n.region.bbox(), entry.bbox(), exits)
    if extent <= 0:
        return None
    return through * longest / extent


def on_shape(edge, region):
    """Most of the edge lies on (the boundary of) the region: the width is this shape's."""
    part = db.Edges(edge).inside_part(region.sized(1))
    return part.length() * 2 >= edge.length()


def narrowest_um(region, dbu, hi_um=20.0):
    """Smallest width of a merged region (bisection on the width check), in um."""
    if region.is_empty():
        return None
    lo, hi = 0, round(hi_um / dbu)
    if region.width_check(hi, False, db.Metrics.Projection).is_empty():
        return hi_um
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if region.width_check(mid, False, db.Metrics.Projection).is_empty():
            lo = mid
        else:
            hi = mid
    return lo * dbu


class Result:
    def __init__(self):
        self.errors = []     # text lines
        self.lines = []      # per-net summary
        self.wires = []      # (slack_um, net, layer, node, w_req, bound) routed wires with a width requirement
        self.cuts = []       # (slack_cuts, net, layer, node, need, bound) routed cut clusters


def analyze(gds, cell, access, budget_path, template, placement=None, sym=None):
    for p in (gds, access, budget_path, template):
        if not os.path.exists(p):
            die('%s: no such file' % p)
    lim = read_limits(template)
    budget, term_budget = read_budget(budget_path)
    sc = Sidecar(access)
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        die('%s: no cell %s' % (gds, cell))
    dbu = ly.dbu
    g, by_layer = build_graph(ly, top)
    dev_at, dev_terms = read_devices(placement, sym)
    inst_dev = {tag: dev_at.get((t.disp.x, t.disp.y)) for tag, t in g.inst_trans.items()}
    comp, ncomp = components(g)
    res = Result()
    errors = res.errors
    names = {}

    def name(node, nm, why):
        node.terminal = True
        node.names.add(nm)
        names.setdefault(comp[node.id], {}).setdefault(nm, []).append(why)
    for m, (l, d) in METALS.items():
        i = ly.find_layer(l, PIN_DT)
        if i is None:
            continue
        for s in top.shapes(i).each():
            if not s.is_text():
                continue
            pt = db.Point(s.text.x, s.text.y)
            hits = node_at(g, m, pt, ('wire', 'dev'))
            if not hits:
                die('%s: pin label %s at (%.3f, %.3f) on %s touches no %s shape'
                    % (gds, s.text_string, pt.x * dbu, pt.y * dbu, m, m))
            for h in hits:
                name(h, s.text_string, 'label %s' % m)
                h.label = True
    for term, (net, layer, x, y) in sorted(sc.access.items()):
        pt = db.Point(round(x / dbu), round(y / dbu))
        kinds = ('cut', 'devcut') if layer in CUTS else ('wire', 'dev')
        if layer not in CUTS and layer not in METALS:
            die('%s: access %s on layer %s, which em does not know' % (access, term, layer))
        hits = node_at(g, layer, pt, kinds)
        if not hits:
            die('%s: access %s (net %s) at (%.3f, %.3f) on %s touches no %s shape'
                % (access, term, net, x, y, layer, layer))
        for h in hits:
            name(h, net, 'access %s' % term)
            h.access.append(term)
    # The rails (sidecar 'rail' records): the block's power grid feeds them along their whole length (the
    # power recipe, docs/template.md), so a rail shape is a supply terminal; its width against a row's
    # current is the power recipe's check, not this cell's.  Reported, not failed.
    rails = []
    if sc.boundary:
        cw = (sc.boundary[2] - sc.boundary[0]) / dbu
        for rname, (rlayer, ry, rw) in sc.rails.items():
            lo, hi = (ry - rw) / dbu, (ry + rw) / dbu
            for n in g.nodes:
                b = n.region.bbox()
                if n.kind == 'wire' and n.layer == rlayer and b.bottom >= lo and b.top <= hi and b.width() >= cw / 2:
                    n.kind = 'rail'
                    n.label = True
                    name(n, rname, 'rail %s' % rname)
                    rails.append(n)
    netname = {}
    for c, nm in names.items():
        if len(nm) > 1:
            errors.append('SHORT: one net carries the names %s (%s)' % (
                ', '.join(sorted(nm)), '; '.join('%s: %s' % (k, ', '.join(v[:3])) for k, v in sorted(nm.items()))))
        netname[c] = sorted(nm)[0]
    # device contacts are terminals (current enters the silicon there)
    for n in g.nodes:
        if n.kind == 'devcut' and n.layer == 'Cont':
            n.terminal = True
    prune(g)
    # terminal lines without an access point (tied straight to a rail, a substrate tie) only tell the
    # device's own current; the net budget covers their path
    found = set(netname.values())
    for nm in sorted(found - set(budget)):
        errors.append('NO BUDGET: net %s is in the layout but not in %s' % (nm, budget_path))
    for nm in sorted(set(budget) - found):
        errors.append('NO NET: %s lists net %s, which the layout does not name' % (budget_path, nm))
    for c, nm in sorted(netname.items(), key=lambda kv: kv[1]):
        if nm not in budget:
            continue
        I = budget[nm]
        alive = [n for n in g.nodes if comp[n.id] == c and n.alive]
        # terminal capacities: a pin label or access point may carry the whole budget; a device
        # strip (contact cluster inside a PCell) its share I / k of the k strips of that device on the net
        strips = {}
        for n in alive:
            if n.kind == 'devcut' and n.layer == 'Cont':
                strips.setdefault(n.inst, []).append(n)
        cap = {}
        ids = set(x.id for x in alive)
        for n in alive:
            if n.kind == 'devcut' and n.layer == 'Cont':
                cap[n.id] = I / len(strips[n.inst])
                # the device's own terminal budget on this net, when the PCell is known by name
                dev = inst_dev.get(n.inst)
                dterms = dev_terms.get((dev, nm), []) if dev else []
                if dterms and all(t in term_budget for t in dterms):
                    cap[n.id] = min(cap[n.id], max(term_budget[t] for t in dterms) / len(strips[n.inst]))
                # the device terminal whose access point lands on this strip, when it has its own budget
                # line (an HBT's base: microamps, not the collector's milliamps)
                terms = set()
                for j in g.adj[n.id]:
                    d = g.nodes[j]
                    if d.kind == 'dev' and j in ids:
                        for k2 in g.adj[j]:
                            terms.update(g.nodes[k2].access)
                if terms and all(t in term_budget for t in terms):
                    cap[n.id] = min(cap[n.id], sum(term_budget[t] for t in terms))
            elif n.terminal:
                # a device terminal with its own budget line carries that; a label, a rail or a terminal
                # without one may carry the net's whole budget
                if n.label or not n.access or any(t not in term_budget for t in n.access):
                    cap[n.id] = I
                else:
                    cap[n.id] = min(I, sum(term_budget[t] for t in n.access))
        # one terminal, one source: a device terminal's current enters the net through the device's own contacts
        # (its strips above, capped at that terminal's budget) and leaves the PCell through its access point; the
        # access point passes that same current on and is no second source of it. When the device's contacts on
        # this net are in the graph, its access points add nothing (counting both let a one-cut branch to a
        # 0.23 mA collector 'pass' 0.46 mA).
        seen_devs = set(inst_dev.get(n.inst) for n in alive if n.kind == 'devcut' and n.layer == 'Cont' and n.id in cap)
        seen_devs.discard(None)
        for n in alive:
            if n.terminal and n.kind != 'devcut' and not n.label and n.access and n.id in cap and \
                    all(t in term_budget and t.split('.')[0] in seen_devs and t in dev_terms.get((t.split('.')[0], nm), [])
                        for t in n.access):
                cap[n.id] = 0.0
        bound = flow_bounds(g, alive, cap, I)
        # a device's contact cluster (Cont inside a PCell) leads into that device alone (a resistor body, a
        # diffusion): what passes it is that terminal's own current, never current of the net on its way elsewhere
        for n in alive:
            if n.kind == 'devcut' and n.id in cap:
                bound[n.id] = min(bound[n.id], cap[n.id])
        for n in alive:
            if n.kind == 'dev':
                bound[n.id] = min(bound[n.id], lateral_bound(g, n, alive, cap))
        for n in alive:
            if n.kind == 'wire':
                lp = landing_pad_bound(g, n, alive, bound[n.id])
                if lp is not None:
                    bound[n.id] = min(bound[n.id], lp)
        summary = ['%-5s %7.3f mA' % (nm, I)]
        rl = [n for n in alive if n.kind == 'rail']
        if rl:
            w = min(narrowest_um(n.region, dbu) for n in rl)
            summary.append('rail %.3f um wide (%.3f mA at its limit; the row current is the power recipe\'s)'
                           % (w, metal_capacity(lim, rl[0].layer, w)))
        for m in METALS:
            # routed metal, and the device metal of every PCell (a finger strip carries its share; an HBT's
            # strap or plate only what runs along it: lateral_bound above)
            wires = [n for n in alive if n.layer == m and (n.kind == 'wire' or n.kind == 'dev')]
            if not wires:
                continue
            merged = db.Region()
            for n in wires:
                merged += n.region
            merged.merge()
            # the metal that encloses a cut: current there runs through the cut, not along the metal
            encl = db.Region()
            for n in alive:
                if n.kind in ('cut', 'devcut') and m in (CUTS[n.layer][1], CUTS[n.layer][2]):
                    encl += n.region
            encl = encl.sized(ENCLOSURE_DBU).merged()
            nviol = 0
            worst = None
            seen = set()
            for n in sorted(wires, key=lambda n: -bound[n.id]):
                w_req = required_width_um(lim, m, bound[n.id])
                if w_req <= 0:
                    continue
                wn, wep = None, None
                # the width of the path metal where this shape is: edge pairs with both edges on it
                # (looked for up to 5 um above the need, to know the spare width of a shape that holds)
                for ep in merged.width_check(round((w_req + 5.0) / dbu), False, db.Metrics.Projection).each():
                    if not (on_shape(ep.first, n.region) and on_shape(ep.second, n.region)):
                        continue
                    if (db.Region(ep.polygon(0)) - encl).is_empty():
                        continue          # a via's own enclosure (its end cap), not a wire
                    w = ep.distance() * dbu
                    if wn is None or w < wn:
                        wn, wep = w, ep
                    if w + 1e-9 >= w_req or str(ep) in seen:
                        continue
                    seen.add(str(ep))
                    nviol += 1
                    bx = ep.bbox().to_dtype(dbu)
                    if nviol <= 4:
                        errors.append((('WIRE %s %s: ' if n.kind == 'wire' else 'DEVICE %s %s strip in ' + n.inst + ': ') +
                                   '%.3f um wide at (%.3f, %.3f) carries %.3f mA, up to %.3f mA '
                                   'can pass here (needs %.3f um)') % (nm, m, w, bx.center().x, bx.center().y,
                                                                        metal_capacity(lim, m, w), bound[n.id], w_req))
                    if worst is None or w - w_req < worst[0] - worst[1]:
                        worst = (w, w_req, bound[n.id])
                if n.kind == 'wire' and wep is not None:
                    res.wires.append((wn - w_req, nm, m, n, w_req, bound[n.id], wep))
            if nviol > 4:
                errors.append('WIRE %s %s: ... %d narrow spots in all' % (nm, m, nviol))
            summary.append('%s narrowest %.3f' % (m, narrowest_um(merged, dbu)) +
                           (', worst %.3f um where %.3f needed (%.3f mA)' % worst if worst else ''))
        for cname in CUTS:
            per = lim['em_%s_ma_per_cut' % cname]
            cl = [n for n in alive if n.layer == cname and (n.kind == 'cut' or
                  (n.kind == 'devcut' and cname == 'Cont' and n.inst not in g.npn))]
            if not cl:
                continue
            fewest = None
            for n in cl:
                i_n = bound[n.id]
                need = max(1, int(-(-round(i_n * 1e6) // round(per * 1e6))))
                if n.kind == 'cut':
                    res.cuts.append((n.ncuts - need, nm, cname, n, need, i_n))
                    if fewest is None or n.ncuts - need < fewest[0] - fewest[1]:
                        fewest = (n.ncuts, need, i_n)
                if n.ncuts * per + 1e-9 < i_n:
                    bx = n.region.bbox().to_dtype(dbu)
                    errors.append('%s %s %s%s: %d cut(s) at (%.3f, %.3f) carry %.3f mA, up to %.3f mA can pass '
                                  '(needs %d)' % ('CUTS' if n.kind == 'cut' else 'DEVICE', nm, cname,
                                                  '' if n.kind == 'cut' else ' in ' + n.inst, n.ncuts, bx.center().x,
                                                  bx.center().y, n.ncuts * per, i_n, need))
            if fewest:
                summary.append('%s fewest %d cut(s) where %d needed (%.3f mA)' % ((cname,) + fewest))
        for inst, cl in sorted(strips.items()):
            if inst in g.npn:      # the kit rates the HBT as a device (ICMAX: bench/budget's check)
                continue
            summary.append('%s %d strip(s) x %.3f mA, fewest contacts %d' % (
                inst, len(cl), I / len(cl), min(n.ncuts for n in cl)))
        res.lines.append('  ' + '; '.join(summary))
    return res, ly, top


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--gds', required=True)
    ap.add_argument('--cell', required=True)
    ap.add_argument('--access', required=True)
    ap.add_argument('--budget', required=True)
    ap.add_argument('--template', required=True)
    ap.add_argument('--placement', help='the .placement sidecar: names the PCell instances (device terminal budgets)')
    ap.add_argument('--sym', help='the symbolic source: which device terminals sit on which net')
    ap.add_argument('--report')
    a = ap.parse_args()
    res, _, _ = analyze(a.gds, a.cell, a.access, a.budget, a.template, a.placement, a.sym)
    head = 'EM %s (%s, budget %s)' % (a.cell, os.path.relpath(a.gds), os.path.relpath(a.budget))
    out = [head] + res.lines + ['  ' + e for e in res.errors]
    out.append('%s: %s' % (head, 'PASS (%d nets)' % len(res.lines) if not res.errors
                           else 'FAIL %d violation(s)' % len(res.errors)))
    text = '\n'.join(out) + '\n'
    if a.report:
        with open(a.report, 'w') as f:
            f.write(text)
    sys.stdout.write(text)
    return 1 if res.errors else 0


if __name__ == '__main__':
    sys.exit(main())
