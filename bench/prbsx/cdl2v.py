#!/usr/bin/env python3
"""Structural Verilog of the PRBS macro for OpenROAD, from the macro's CDL (the same netlist rulegrid places and
routes): one instance per CDL line, pins named after the cell's .SUBCKT port order, VDD/VSS left to OpenROAD's
global connect (as block/ does). Instances of --omit cells (reserved: no layout, no LEF yet) are left out, as the
rulegrid macro leaves them out.

    cdl2v.py --macro-cdl MACRO.cdl --cdl-dir cells --out MACRO.or.v [--omit CELL ...]
"""
import argparse, sys


def ports_of(path, cell):
    for line in open(path):
        w = line.split()
        if w and w[0].upper() == ".SUBCKT" and w[1] == cell:
            return w[2:]
    sys.exit(f"cdl2v: {path}: no .SUBCKT {cell}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--macro-cdl", required=True)
    ap.add_argument("--cdl-dir", required=True)
    ap.add_argument("--omit", nargs="*", default=[])
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    top, ports, insts, nets = None, [], [], set()
    for n, line in enumerate(open(a.macro_cdl), 1):
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].upper() == ".SUBCKT":
            top, ports = w[1], [p for p in w[2:] if p not in ("VDD", "VSS")]
        elif w[0].startswith("X"):
            cell = w[-1]
            if cell in a.omit:
                continue
            pins = ports_of(f"{a.cdl_dir}/{cell}/{cell}.cdl", cell)
            if len(pins) != len(w) - 2:
                sys.exit(f"cdl2v: {a.macro_cdl}:{n}: {w[0]} has {len(w) - 2} nets, {cell} {len(pins)} pins")
            conn = [(p, net) for p, net in zip(pins, w[1:-1]) if p not in ("VDD", "VSS")]
            insts.append((cell, w[0][1:], conn))
            nets.update(net for _, net in conn)
    if top is None:
        sys.exit(f"cdl2v: {a.macro_cdl}: no .SUBCKT")
    out = [f"// From {a.macro_cdl} by bench/prbsx/cdl2v.py" + (f" (left out: {' '.join(a.omit)})" if a.omit else ""),
           f"module {top} ({', '.join(ports)});"]
    out += [f"  inout {p};" for p in ports]
    out += [f"  wire {x};" for x in sorted(nets - set(ports))]
    for cell, inst, conn in insts:
        out.append(f"  {cell} {inst} ({', '.join(f'.{p}({net})' for p, net in conn)});")
    out.append("endmodule")
    open(a.out, "w").write("\n".join(out) + "\n")
    print(f"cdl2v: {len(insts)} instances -> {a.out}")


if __name__ == "__main__":
    main()
