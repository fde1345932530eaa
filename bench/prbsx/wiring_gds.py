#!/usr/bin/env python3
"""The macro's own wiring, without the cells, with every piece named: input of the short extracted check
(make prbs-macro-xci, docs/prbs-macro-run.md "Short extracted check").

    wiring_gds.py --routed ROUTED.gds --merged MERGED.gds --def MACRO.def --macro-cdl MACRO.cdl
                  --cells-dir build/cells --cdl-dir cells --out WIRING.gds [--report FILE]

ROUTED.gds is the top that `rulegrid prbs --route` writes (an SREF per cell, and in the top itself the Metal4/Metal5
routes, the pin via stacks, the TopMetal1 straps with their via stacks, the rail and VB fill). WIRING.gds is that
top with the cell references removed, and one pin text (datatype 25 of the layer) on every connected piece of it,
naming the macro net (or VDD/VSS) the piece belongs to in the merged layout: klayout-pex names the extracted nets
after these texts. Which net a piece belongs to is found by connectivity (Metal1..TopMetal1 and their vias) of the
flattened MERGED.gds (the cells under the references), whose nets are named from one cell pin per macro net
(label_nets.pin_points: DEF placement + cell LEF) and the top's port texts. A piece that lies on no named net, a
merged net with two names (a short) and a macro net whose pin lands on no metal all stop the script.
"""
import argparse, os, sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from label_nets import pin_points, LAYER, read_def, read_lef, cdl_ports, gds_offset  # noqa: E402
import json  # noqa: E402

# drawing layers joined by connectivity, bottom to top: (name, layer, datatype)
STACK = [("Metal1", 8), ("Via1", 19), ("Metal2", 10), ("Via2", 29), ("Metal3", 30), ("Via3", 49), ("Metal4", 50),
         ("Via4", 66), ("Metal5", 67), ("TopVia1", 125), ("TopMetal1", 126)]
METALS = ["Metal5", "Metal4", "Metal3", "Metal2", "TopMetal1", "Metal1"]  # where a piece's text goes, first found
PIN_LAYER = dict(LAYER, TopMetal1=126)


def netlist_of(ly, top):
    """LayoutToNetlist over the metal stack of a flat top; {name: Region}."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    regs = {}
    for name, ln in STACK:
        li = ly.find_layer(ln, 0)
        regs[name] = l2n.make_layer(li if li is not None else ly.layer(ln, 0), name)
    for k, (name, _) in enumerate(STACK):
        l2n.connect(regs[name])
        if k:
            l2n.connect(regs[STACK[k - 1][0]], regs[name])
    l2n.extract_netlist()
    return l2n, regs


def inside_point(poly):
    """A point inside a polygon: the centre of its first trapezoid."""
    for t in poly.decompose_trapezoids():
        return t.bbox().center()
    return poly.bbox().center()


def add_cell_metal(a, wl, wtop):
    """The cells' Metal1..Metal3 with Via1/Via2 (texts dropped) into the wiring top, the wiring's own Via1/Via2 removed,
    a text P__<inst>__<pin> on every cell pin (DEF + LEF, as label_nets.py); the label -> macro net map to a.cell_metal."""
    for ln in (19, 29):
        li = wl.find_layer(ln, 0)
        if li is not None:
            wtop.shapes(li).clear()
    cl = db.Layout()
    cl.read(a.merged)
    ctop = cl.top_cell()
    for li in cl.layer_indexes():
        ctop.shapes(li).clear()
    ctop.flatten(-1, True)
    for name, ln in STACK[:5]:
        src = cl.find_layer(ln, 0)
        if src is not None:
            wtop.shapes(wl.layer(ln, 0)).insert(ctop.shapes(src))
    comps = read_def(a.deff)
    lefs, ports, mp = {}, {}, {}
    for line in open(a.macro_cdl):
        w = line.split()
        if not w or not w[0].startswith("X"):
            continue
        inst, nets, cell = w[0][1:], w[1:-1], w[-1]
        if cell not in lefs:
            lefs[cell] = read_lef(f"{a.cells_dir}/{cell}/{cell}.lef")
            ports[cell] = cdl_ports(f"{a.cdl_dir}/{cell}/{cell}.cdl", cell)
        (cw, ch), pins = lefs[cell]
        _, x, y, orient = comps[inst]
        for pin, net in zip(ports[cell], nets):
            if net in ("VDD", "VSS") or pin not in pins:
                continue
            layer, px, py = pins[pin]
            gx = x * 1e-3 + (cw - px if orient in ("FN", "S") else px)
            gy = y * 1e-3 + (ch - py if orient in ("FS", "S") else py)
            mp[f"P__{inst}__{pin}"] = (net, layer, gx, gy)
    dx, dy = gds_offset(_top_with_insts(a.merged), {k: v for k, v in comps.items() if v[0] in lefs},
                        lambda c: lefs[c][0][1])
    for lab, (net, layer, gx, gy) in mp.items():
        wtop.shapes(wl.layer(PIN_LAYER[layer], 25)).insert(db.DText(lab, db.DTrans(db.DPoint(gx + dx, gy + dy))))
    json.dump({k: v[0] for k, v in mp.items()}, open(a.cell_metal, "w"), indent=0)
    wl.write(a.out)
    print(f"wiring_gds: --cell-metal: the cells' Metal1-Metal3 added, {len(mp)} cell pins labelled -> {a.cell_metal}")


def _top_with_insts(path):
    ly = db.Layout()
    ly.read(path)
    _top_with_insts.keep = ly
    return ly.top_cell()


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--routed", required=True)
    ap.add_argument("--merged", required=True)
    ap.add_argument("--def", dest="deff", required=True)
    ap.add_argument("--macro-cdl", required=True)
    ap.add_argument("--cells-dir", required=True)
    ap.add_argument("--cdl-dir", required=True)
    ap.add_argument("--omit", nargs="*", default=[])
    ap.add_argument("--out", required=True)
    ap.add_argument("--report")
    ap.add_argument("--cell-metal", metavar="MAP.json",
                    help="experiment: also the cells' Metal1-Metal3 and Via1/Via2 (no devices), the wiring's own Via1/Via2 "
                         "left out so that it stays apart from them, every cell pin labelled P__<inst>__<pin>; MAP.json: "
                         "those labels -> macro nets (cellwire.py --cell-metal keeps only the capacitors of the wiring)")
    a = ap.parse_args()

    # 1. the merged layout, flat: its nets, named from one pin per macro net and the top's port texts
    ml = db.Layout()
    ml.read(a.merged)
    mtop = ml.top_cell()
    ports = []
    for li in ml.layer_indexes():
        info = ml.get_info(li)
        if info.datatype == 25:
            ports += [(s.text.string, info.layer, s.text.trans.disp) for s in mtop.shapes(li).each() if s.is_text()]
    existing = {p[0] for p in ports}
    done, dx, dy = pin_points(a.deff, a.macro_cdl, a.cells_dir, a.cdl_dir, a.omit, mtop, existing)
    mtop.flatten(-1, True)
    ml_l2n, ml_regs = netlist_of(ml, mtop)
    by_layer = {ln: name for name, ln in STACK}
    names = {}  # merged net cluster id -> macro name

    def name_net(net_name, layer_name, p, where):
        net = ml_l2n.probe_net(ml_regs[layer_name], p)
        if net is None:
            sys.exit(f"wiring_gds: {net_name} ({where}) at {p} on {layer_name}: no metal of the merged layout there")
        old = names.setdefault(net.cluster_id, net_name)
        if old != net_name:
            sys.exit(f"wiring_gds: the merged layout joins {old} and {net_name} (a short, found at {where})")
    for net_name, (layer, gx, gy, where) in done.items():
        name_net(net_name, layer, db.DPoint(gx + dx, gy + dy), where)
    for net_name, ln, disp in ports:
        name_net(net_name, by_layer[ln], db.DPoint(disp.x * ml.dbu, disp.y * ml.dbu), "port text")

    # 2. the wiring alone: the routed top without its cell references; a text on every connected piece
    wl = db.Layout()
    wl.read(a.routed)
    wtop = wl.top_cell()
    wtop.clear_insts()
    for c in [c for c in wl.each_cell() if c.cell_index() != wtop.cell_index()]:
        wl.delete_cell(c.cell_index())
    w_l2n, w_regs = netlist_of(wl, wtop)
    count, pieces, unnamed = {}, 0, []
    labels = []
    for circ in w_l2n.netlist().each_circuit():
        for net in circ.each_net():
            where = None
            for m in METALS:
                reg = w_l2n.shapes_of_net(net, w_regs[m], True)
                if not reg.is_empty():
                    poly = next(iter(reg.each()))
                    where = (m, inside_point(poly))
                    break
            if where is None:
                continue  # a lone cut (a Via1 of a power stack whose rail is in the cell): no metal to name
            pieces += 1
            m, pt = where
            dp = db.DPoint(pt.x * wl.dbu, pt.y * wl.dbu)
            mnet = ml_l2n.probe_net(ml_regs[m], dp)
            nm = names.get(mnet.cluster_id) if mnet is not None else None
            if nm is None:
                unnamed.append(f"{m} at ({dp.x:.3f}, {dp.y:.3f})")
                continue
            count[nm] = count.get(nm, 0) + 1
            labels.append((nm, m, dp))
    if unnamed:
        sys.exit(f"wiring_gds: {len(unnamed)} pieces of the wiring on no named net of the merged layout, e.g. "
                 + "; ".join(unnamed[:5]))
    for nm, m, dp in labels:
        wtop.shapes(wl.layer(PIN_LAYER[m], 25)).insert(db.DText(nm, db.DTrans(dp)))
    if a.cell_metal:
        add_cell_metal(a, wl, wtop)
    wl.write(a.out)
    macro_nets = set(done) | {p[0] for p in ports}
    missing = sorted(macro_nets - set(count))
    lines = [f"wiring_gds: {pieces} connected pieces of the wiring named after {len(count)} nets of the merged layout "
             f"-> {a.out}",
             f"wiring_gds: nets with no wiring of their own (cell-to-cell by abutment or none): {' '.join(missing) or '-'}",
             "wiring_gds: pieces per net: " + " ".join(f"{k}:{v}" for k, v in sorted(count.items()) if v > 1)]
    print("\n".join(lines))
    if a.report:
        open(a.report, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
