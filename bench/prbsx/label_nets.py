#!/usr/bin/env python3
"""Name every net of the merged PRBS macro for extraction: a copy of the merged GDS with one pin text (datatype 25,
the kit's pin-label layer) per net of the macro CDL, placed on one of the net's cell pins.

    label_nets.py --gds MERGED.gds --def MACRO.def --macro-cdl MACRO.cdl --cells-dir build/cells --cdl-dir cells
                  --out LABELLED.gds [--omit CELL ...] [--flatten]

The routed top carries texts for its ports only (CK CKN OUT* VDD VSS); the nets between cells come out of a flat
extraction as $N. klayout-pex names a net after a text on it, so each internal net gets its CDL name (s0, VB1, m0,
...) and the extracted netlist can be joined to the reserved cells (rg_bias_1, rg_bufo50_1, not laid out yet) and
read back by name. The pin is placed from the DEF (instance origin and orientation) and the cell's LEF (first
rectangle of the pin); the text's point must lie on drawn metal of that layer in the flattened merged layout, or
the script stops (a label that names nothing would silently leave a net unnamed).
--flatten writes the top flat: kpex's 2.5D engine measures the capacitances on the flattened layout, but on a
hierarchical layout it writes them into the top .SUBCKT by the flat net ids ($N) of nets that live inside the
cells' subcircuits there, so about a third of the capacitance (the cells' internal nodes) would hang on nodes that
connect to nothing. A flat layout gives one flat netlist where every capacitor lands on a device's node.
"""
import argparse, re, sys

import klayout.db as db

LAYER = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}


def read_def(path):
    comps, die = {}, None
    for line in open(path):
        m = re.match(r"\s*-\s+(\S+)\s+(\S+)\s+\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", line)
        if m:
            comps[m.group(1)] = (m.group(2), int(m.group(3)), int(m.group(4)), m.group(5))
    return comps


def read_lef(path):
    size, pins, cur, layer = None, {}, None, None
    for line in open(path):
        w = line.split()
        if not w:
            continue
        if w[0] == "SIZE":
            size = (float(w[1]), float(w[3]))
        elif w[0] == "PIN":
            cur, layer = w[1], None
        elif w[0] == "END" and len(w) > 1 and w[1] == cur:
            cur = None
        elif cur and w[0] == "LAYER":
            layer = w[1]
        elif cur and w[0] == "RECT" and cur not in pins and layer in LAYER:
            x0, y0, x1, y1 = map(float, w[1:5])
            pins[cur] = (layer, (x0 + x1) / 2, (y0 + y1) / 2)
    if size is None:
        sys.exit(f"label_nets: {path}: no SIZE")
    return size, pins


def gds_offset(top, comps, height):
    """The merged GDS places the DEF's cells shifted by a margin: the one (dx, dy) that maps every DEF component
    onto an instance of the same cell in the GDS (a mirrored row's instance sits at y + the cell height)."""
    insts = {}
    for i in top.each_inst():
        t = i.dcplx_trans
        insts.setdefault(i.cell.name, []).append((t.disp.x, t.disp.y, t.is_mirror()))

    def origin(c):
        master, x, y, orient = c
        m = orient in ("FS", "FN")
        return x * 1e-3, y * 1e-3 + (height(master) if m else 0.0), m
    first = next(iter(comps.values()))
    fx, fy, fm = origin(first)
    for gx, gy, gm in insts.get(first[0], []):
        if gm != fm:
            continue
        dx, dy = gx - fx, gy - fy
        if all(any(abs(cx + dx - ix) < 2e-3 and abs(cy + dy - iy) < 2e-3 and cm == im for ix, iy, im in insts.get(c[0], []))
               for c, (cx, cy, cm) in ((c, origin(c)) for c in comps.values())):
            return dx, dy
    sys.exit("label_nets: the DEF's components match no single offset of the GDS's instances")


def cdl_ports(path, cell):
    for line in open(path):
        w = line.split()
        if w and w[0].upper() == ".SUBCKT" and w[1] == cell:
            return w[2:]
    sys.exit(f"label_nets: {path}: no .SUBCKT {cell}")


def pin_points(deff, macro_cdl, cells_dir, cdl_dir, omit, top, existing=()):
    """One pin of every net of the macro CDL (not VDD/VSS, not a name in existing, not on an omitted cell):
    {net: (layer, x, y, 'inst.pin')} in DEF coordinates (um), and the (dx, dy) that maps them onto the GDS."""
    comps = read_def(deff)
    lefs, ports = {}, {}
    done, lineno = {}, 0
    for line in open(macro_cdl):
        lineno += 1
        w = line.split()
        if not w or not w[0].startswith("X"):
            continue
        inst, nets, cell = w[0][1:], w[1:-1], w[-1]
        if cell in omit:
            continue
        if inst not in comps:
            sys.exit(f"label_nets: {macro_cdl}:{lineno}: instance {inst} not in {deff}")
        if cell not in lefs:
            lefs[cell] = read_lef(f"{cells_dir}/{cell}/{cell}.lef")
            ports[cell] = cdl_ports(f"{cdl_dir}/{cell}/{cell}.cdl", cell)
        (cw, ch), pins = lefs[cell]
        master, x, y, orient = comps[inst]
        if master != cell:
            sys.exit(f"label_nets: {macro_cdl}:{lineno}: {inst} is {cell} in the CDL, {master} in the DEF")
        for pin, net in zip(ports[cell], nets):
            if net in ("VDD", "VSS") or net in existing or net in done or pin not in pins:
                continue
            layer, px, py = pins[pin]
            if orient == "N":
                gx, gy = x * 1e-3 + px, y * 1e-3 + py
            elif orient == "FS":
                gx, gy = x * 1e-3 + px, y * 1e-3 + ch - py
            elif orient == "FN":
                gx, gy = x * 1e-3 + cw - px, y * 1e-3 + py
            elif orient == "S":
                gx, gy = x * 1e-3 + cw - px, y * 1e-3 + ch - py
            else:
                sys.exit(f"label_nets: {deff}: {inst} orientation {orient} not handled")
            done[net] = (layer, gx, gy, f"{inst}.{pin}")
    dx, dy = gds_offset(top, {k: v for k, v in comps.items() if v[0] in lefs}, lambda c: lefs[c][0][1])
    return done, dx, dy


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", required=True)
    ap.add_argument("--def", dest="deff", required=True)
    ap.add_argument("--macro-cdl", required=True)
    ap.add_argument("--cells-dir", required=True)
    ap.add_argument("--cdl-dir", required=True)
    ap.add_argument("--omit", nargs="*", default=[])
    ap.add_argument("--flatten", action="store_true", help="write the top flattened (one flat netlist for kpex)")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    ly = db.Layout()
    ly.read(a.gds)
    top = ly.top_cell()
    dbu = ly.dbu
    existing = {s.text.string for li in ly.layer_indexes() for s in top.shapes(li).each() if s.is_text()}
    done, dx, dy = pin_points(a.deff, a.macro_cdl, a.cells_dir, a.cdl_dir, a.omit, top, existing)
    # every label must sit on metal of its layer
    for net, (layer, gx, gy, where) in sorted(done.items()):
        li = ly.find_layer(LAYER[layer], 0)
        p = db.DPoint(gx + dx, gy + dy)
        box = db.Box(db.DBox(p.x - 0.001, p.y - 0.001, p.x + 0.001, p.y + 0.001).to_itype(dbu))
        hit = li is not None and any(True for _ in top.begin_shapes_rec_touching(li, box))
        if not hit:
            sys.exit(f"label_nets: net {net}: pin {where} at ({gx:.3f}, {gy:.3f}) on {layer} is on no drawn {layer}")
        top.shapes(ly.layer(LAYER[layer], 25)).insert(db.DText(net, db.DTrans(p)))
    if a.flatten:
        top.flatten(-1, True)
    ly.write(a.out)
    print(f"label_nets: GDS = DEF + ({dx:.3f}, {dy:.3f}) um")
    print(f"label_nets: {len(done)} nets named on their pins -> {a.out}")


if __name__ == "__main__":
    main()
