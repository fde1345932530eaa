#!/usr/bin/env python3
"""The extracted q = 4 macro from parts (make prbs-macro-xci): each cell instance of the macro CDL as its cell's own
extracted netlist (make pex CELL=x: build/cells/x/x.pex.spice, kpex 2.5D CC), plus the capacitances of the macro's
wiring (its Metal4/Metal5 routes, pin via stacks, straps and fill without the cells: bench/prbsx/wiring_gds.py, kpex
2.5D CC). Written as ONE flat .SUBCKT, in the form of the flat extraction of the whole macro (make prbsx-pex), so that
bench/prbsx/xrun.py simulates and judges both the same way: every macro net (the CDL's names) is a port, a cell's
internal node is <instance>__<node>, a device X<instance>__<n>.

    cellwire.py --macro-cdl MACRO.cdl --cdl-dir cells --pex-dir build/cells --wiring WIRING.spice --out OUT.spice

The cell's pins are matched by name (the extracted .SUBCKT's port order differs from the hand CDL's); a port of the
extracted cell that is no CDL pin (a substrate port) goes to VSS. The wiring netlist must name every one of its nets
after a macro net, VDD or VSS (wiring_gds.py labels every piece): an unnamed net or an unknown name stops the script.
"""
import argparse, os, re, sys


def read_subckt(path, name):
    """(ports, body lines) of .SUBCKT name, continuation lines joined, comments dropped."""
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    ports, body, inside = None, [], False
    for ln in lines:
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].upper() == ".SUBCKT" and w[1].lower() == name.lower():
            ports, inside = w[2:], True
        elif w[0].upper() == ".ENDS" and inside:
            inside = False
        elif inside:
            body.append(w)
    if ports is None:
        sys.exit(f"cellwire: {path}: no .SUBCKT {name}")
    return ports, body


def cdl_pins(path, cell):
    for line in open(path):
        w = line.split()
        if w and w[0].upper() == ".SUBCKT" and w[1] == cell:
            return w[2:]
    sys.exit(f"cellwire: {path}: no .SUBCKT {cell}")


def split_element(w):
    """(nodes, rest) of an element line: X devices up to the model name (the last word without '='), C/R two nodes."""
    kind = w[0][0].upper()
    if kind == "X":
        k = len(w) - 1
        while k > 1 and "=" in w[k]:
            k -= 1
        return w[1:k], w[k:]
    if kind in "CR":
        return w[1:3], w[3:]
    sys.exit(f"cellwire: element {w[0]} of kind {kind} not handled")


def clean(n):
    return re.sub(r"[^A-Za-z0-9_]", "", n.replace("\\$", "n").replace("$", "n"))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--macro-cdl", required=True)
    ap.add_argument("--cdl-dir", required=True)
    ap.add_argument("--pex-dir", required=True)
    ap.add_argument("--wiring", required=True)
    ap.add_argument("--top", default=None)
    ap.add_argument("--cell-metal", metavar="MAP.json",
                    help="experiment: the wiring was extracted over the cells' Metal1-Metal3 (wiring_gds.py --cell-metal): "
                         "keep only capacitors with an end on the wiring of a signal net; a cell pin's net (P__inst__pin) "
                         "is its macro net, any other cell metal ground")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    top, ports, insts = None, [], []
    for line in open(a.macro_cdl):
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].upper() == ".SUBCKT":
            top, ports = w[1], w[2:]
        elif w[0].startswith("X"):
            insts.append((w[0][1:], w[1:-1], w[-1]))
    top = a.top or top
    nets = list(ports)
    for _, ns, _ in insts:
        nets += [n for n in ns if n not in nets]
    out, cells, stats = [], {}, {"devices": 0, "c_cells": 0, "cf_cells": 0.0, "c_wire": 0, "cf_wire": 0.0}

    def farad(v):
        m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", v)
        scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}[m.group(2).lower()[:1]]
        return float(m.group(1)) * scale
    for inst, ns, cell in insts:
        if cell not in cells:
            pex = os.path.join(a.pex_dir, cell, cell + ".pex.spice")
            cells[cell] = (cdl_pins(os.path.join(a.cdl_dir, cell, cell + ".cdl"), cell), *read_subckt(pex, cell))
        pins, pports, body = cells[cell]
        if len(pins) != len(ns):
            sys.exit(f"cellwire: {inst}: {len(ns)} nets, {cell} has {len(pins)} pins")
        pin_net = dict(zip(pins, ns))
        port_net = {p: pin_net.get(p, "VSS") for p in pports}

        def node(n):
            if n in port_net:
                return port_net[n]
            if n == "0":
                return "VSS"
            return f"{inst}__{clean(n)}"
        out.append(f"* {inst} {cell}: build/cells/{cell}/{cell}.pex.spice")
        for w in body:
            nodes, rest = split_element(w)
            name = f"{w[0][0].upper()}{inst}__{clean(w[0][1:])}"
            out.append(" ".join([name] + [node(n) for n in nodes] + rest))
            if name[0] == "C":
                stats["c_cells"] += 1
                stats["cf_cells"] += farad(rest[0])
            else:
                stats["devices"] += 1
    # the wiring: its own top (the macro's name); every net a macro net, VDD or VSS
    wports, wbody = read_subckt(a.wiring, top)
    known = set(nets) | {"VDD", "VSS"}
    out.append(f"* the macro's wiring: {a.wiring}")
    if a.cell_metal:
        import json
        pmap = json.load(open(a.cell_metal))
        signal = {n for n in nets if n not in ("VDD", "VSS") and not n.startswith("VB")}
        kept, dropped = 0, 0

        def classify(n):
            """(net, on the wiring of a signal net)"""
            if n == "0" or n.lower().startswith("sub"):
                return "VSS", False
            names = {re.sub(r"\$\d+$", "", x) for x in n.split("|")}
            wire = {x for x in names if x in known}
            pins = {pmap[x] for x in names if x in pmap}
            if not wire and not pins:
                return "VSS", False  # cell metal of no pin (an internal node of a cell): ground
            allnets = wire | pins
            if len(allnets - {"VDD", "VSS"}) > 1 or (len(allnets) > 1 and allnets & {"VDD", "VSS"}):
                sys.exit(f"cellwire: {a.wiring}: net {n} joins {sorted(allnets)} (a short)")
            net = next(iter(allnets))
            return net, bool(wire & signal)
        for w in wbody:
            nodes, rest = split_element(w)
            (n1, w1), (n2, w2) = classify(nodes[0]), classify(nodes[1])
            if not (w1 or w2) or n1 == n2:
                dropped += 1
                continue
            kept += 1
            out.append(" ".join([f"Cw__{clean(w[0][1:])}", n1, n2] + rest))
            stats["c_wire"] += 1
            stats["cf_wire"] += farad(rest[0])
        print(f"cellwire: --cell-metal: {kept} capacitors of the wiring kept, {dropped} dropped (between cell metal, or "
              f"both ends on one net)")
        wbody = []
    for w in wbody:
        nodes, rest = split_element(w)
        if w[0][0].upper() != "C":
            sys.exit(f"cellwire: {a.wiring}: element {w[0]} is not a capacitor (a device in the wiring?)")
        def wnode(n):
            # kpex: the substrate is sub!; a second piece with the same text (a net joined only through the cells,
            # e.g. the rail fill of the row gaps) comes out as NAME$k
            if n == "0" or n.lower().startswith("sub"):
                return "VSS"
            base = re.sub(r"\$\d+$", "", n)
            if base not in known:
                sys.exit(f"cellwire: {a.wiring}: net {n} is no macro net (an unnamed piece of the wiring, or a short "
                         f"of two named pieces)")
            return base
        out.append(" ".join([f"Cw__{clean(w[0][1:])}"] + [wnode(n) for n in nodes] + rest))
        stats["c_wire"] += 1
        stats["cf_wire"] += farad(rest[0])
    # every net of the macro is wired by the macro (no abutted cell-to-cell net in these macros): a net without a
    # wiring capacitor means the wiring extraction lost it (a label that named nothing, a piece left out)
    wired = {t for ln in out if ln.startswith("Cw__") for t in ln.split()[1:3]}
    lost = [n for n in nets if n not in wired]
    if lost:
        sys.exit(f"cellwire: {a.wiring}: no capacitance on net(s) {' '.join(lost)}: the wiring extraction lost them")
    with open(a.out, "w") as f:
        f.write(f"* {top}: cells' own extractions + the macro wiring's (bench/prbsx/cellwire.py)\n")
        f.write(f".SUBCKT {top} {' '.join(nets)}\n")
        f.write("\n".join(out) + "\n")
        f.write(f".ENDS {top}\n")
    print(f"cellwire: {a.out}: {len(insts)} instances of {len(cells)} cells, {stats['devices']} devices; capacitors: "
          f"cells {stats['c_cells']} ({stats['cf_cells'] * 1e15:.0f} fF), wiring {stats['c_wire']} "
          f"({stats['cf_wire'] * 1e15:.0f} fF)")


if __name__ == "__main__":
    main()
