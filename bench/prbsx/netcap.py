#!/usr/bin/env python3
"""Capacitance on each macro net in two extracted netlists of the q = 4 macro (e.g. the flat kpex run of make
prbsx-pex against the cells + wiring netlist of make prbs-macro-xci): the sum of every capacitor touching the net
(to ground or to any other node), per net, and the totals.

    netcap.py --a FLAT.spice --b PARTS.spice --macro-cdl MACRO.cdl [--names flat parts] [--out FILE]
"""
import argparse, os, re, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from xrun import read_pex, rename_joined  # noqa: E402


def farad(v):
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", v)
    return float(m.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}[m.group(2).lower()[:1]]


def per_net(path, top, macro_nets, macro_ports):
    ports, body, _ = read_pex(path, top)
    ports, body = rename_joined(ports, body, macro_nets | macro_ports, macro_ports)
    c, total = {}, 0.0
    for ln in body:
        w = ln.split()
        if not w[0].upper().startswith("C"):
            continue
        v = farad(w[3])
        total += v
        for n in set(w[1:3]):
            c[n] = c.get(n, 0.0) + v
    return c, total


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--a", required=True)
    ap.add_argument("--b", required=True)
    ap.add_argument("--macro-cdl", required=True)
    ap.add_argument("--names", nargs=2, default=["a", "b"])
    ap.add_argument("--top", default="rg_prbs7_q4_macro")
    ap.add_argument("--out")
    a = ap.parse_args()
    macro_nets, macro_ports = set(), set()
    for line in open(a.macro_cdl):
        w = line.split()
        if w and w[0].upper() == ".SUBCKT":
            macro_ports = set(w[2:])
        elif w and w[0].startswith("X"):
            macro_nets.update(w[1:-1])
    ca, ta = per_net(a.a, a.top, macro_nets, macro_ports)
    cb, tb = per_net(a.b, a.top, macro_nets, macro_ports)
    sig = sorted((macro_nets | macro_ports) - {"VDD", "VSS"})
    na, nb = a.names
    lines = [f"| net | {na} (fF) | {nb} (fF) | {nb} / {na} |", "|---|---|---|---|"]
    ratios = []
    for n in sig:
        x, y = ca.get(n, 0.0) * 1e15, cb.get(n, 0.0) * 1e15
        r = y / x if x else float("nan")
        ratios.append((r, n))
        lines.append(f"| {n} | {x:.1f} | {y:.1f} | {r:.3f} |")
    sa, sb = sum(ca.get(n, 0.0) for n in sig) * 1e15, sum(cb.get(n, 0.0) for n in sig) * 1e15
    rs = sorted(r for r, _ in ratios if r == r)
    med = rs[len(rs) // 2]
    lo, hi = min(ratios), max(ratios)
    summary = (f"netcap: {len(sig)} nets (every macro net but VDD/VSS): {na} {sa:.0f} fF, {nb} {sb:.0f} fF on them ({nb} / {na} = {sb / sa:.3f}); "
               f"per net {nb} / {na}: median {med:.3f}, lowest {lo[0]:.3f} ({lo[1]}), highest {hi[0]:.3f} ({hi[1]}); "
               f"all capacitors: {na} {ta * 1e15:.0f} fF, {nb} {tb * 1e15:.0f} fF")
    text = summary + "\n\n" + "\n".join(lines) + "\n"
    if a.out:
        open(a.out, "w").write(text)
    print(text, end="")


if __name__ == "__main__":
    main()
