#!/usr/bin/env python3
"""The macro's CDL (rg_prbs7_q<q>_macro.cdl) against its Verilog (rg_prbs7_q<q>_macro.v): the same instances of
the same cells, every logic pin on the same net, VB/VDD/VSS on VB<d>/VDD/VSS, port order from each cell's hand CDL.

    check_macro_cdl.py MACRO.v MACRO.cdl CELLS_DIR

Prints "MACRO-CDL PASS ..." or one "FAIL ..." line per difference (file:line: what) and exits 1."""
import re
import sys


def cell_ports(cells_dir, cell):
    path = f"{cells_dir}/{cell}/{cell}.cdl"
    text = open(path).read().replace("\n+", " ")
    m = re.search(r"^\.SUBCKT\s+" + re.escape(cell) + r"\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise SystemExit(f"{path}:0: no .SUBCKT {cell}")
    return [w for w in m.group(1).split() if "=" not in w]


def verilog_instances(path):
    """name -> (cell, {pin: net}, line); rg_bias_1/rg_term50_1 come as comments '// cell name (.P(n), ..., VBd);'."""
    out = {}
    for no, line in enumerate(open(path), 1):
        m = re.match(r"\s*(?://\s*)?(rg_\w+)\s+(?:#\(\.INIT\(1'b[01]\)\)\s+)?(u_\w+)\s*\((.*?)\);", line)
        if not m:
            continue
        cell, name, body = m.groups()
        pins = dict(re.findall(r"\.(\w+)\(([^)]*)\)", body))
        vb = re.search(r"\bVB(\d+)\s*$", body)
        if vb:
            pins["VB"] = "VB" + vb.group(1)
        out[name] = (cell, {p: n.replace("[", "").replace("]", "") for p, n in pins.items()}, no)
    return out


def cdl_instances(path):
    out = {}
    for no, line in enumerate(open(path), 1):
        w = line.split()
        if not w or not w[0].startswith("X"):
            continue
        out[w[0][1:]] = (w[-1], w[1:-1], no)
    return out


def main():
    vpath, cpath, cells_dir = sys.argv[1:4]
    ver, cdl = verilog_instances(vpath), cdl_instances(cpath)
    fails = []
    for name in sorted(set(ver) - set(cdl)):
        fails.append(f"{vpath}:{ver[name][2]}: instance {name} is not in {cpath}")
    for name in sorted(set(cdl) - set(ver)):
        fails.append(f"{cpath}:{cdl[name][2]}: instance {name} is not in {vpath}")
    ports_of = {}
    for name in sorted(set(ver) & set(cdl)):
        vcell, vpins, _ = ver[name]
        ccell, nets, no = cdl[name]
        if vcell != ccell:
            fails.append(f"{cpath}:{no}: {name} is {ccell} here, {vcell} in the Verilog")
            continue
        ports = ports_of.setdefault(ccell, cell_ports(cells_dir, ccell))
        if len(ports) != len(nets):
            fails.append(f"{cpath}:{no}: {name} has {len(nets)} nets, {ccell} has {len(ports)} ports")
            continue
        for port, net in zip(ports, nets):
            if port in vpins:
                want = vpins[port]
            elif port in ("VDD", "VSS"):
                want = port
            elif port == "VB":
                want = vpins.get("VB", "VB?")
                if not re.fullmatch(r"VB\d+", net):
                    fails.append(f"{cpath}:{no}: {name}.VB on {net}, not a bias domain VB<d>")
                continue
            else:
                fails.append(f"{cpath}:{no}: {name}.{port} is not connected in the Verilog")
                continue
            if net != want:
                fails.append(f"{cpath}:{no}: {name}.{port} on {net}, the Verilog has {want}")
    for f in fails:
        print("FAIL " + f)
    if fails:
        return 1
    print(f"MACRO-CDL PASS {len(cdl)} instances, every pin on the Verilog's net ({cpath})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
