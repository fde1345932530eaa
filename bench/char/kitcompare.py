#!/usr/bin/env python3
"""Our characterized cells beside the kit's nearest sg13g2_stdcell cell (issue 11: area, delay, power).

  kitcompare.py --kit-lib-typ T.lib --kit-lib-slow S.lib CELL... > table.md

For every CELL with cells/CELL/char.json and a `kit_nearest` entry in its .desc
(`kit_nearest: {cell: sg13g2_xor2_1, pins: {A: A, B: B}, output: X}`: the kit cell, our input pin -> its input
pin, its output pin) one row per corner (typ, slow) and mapped arc:
  ours: area (LEF, char.json), delay = mean of cell_rise / cell_fall of our arc at input transition 15 ps and
        load 15 fF (our NLDM table point), static power = supply current x VDD (char.json op);
  kit:  area, delay = mean of cell_rise / cell_fall of the kit's arc for the mapped pin (first timing group of
        that related_pin), bilinear in its table at the same load, input transition clamped to the table's
        smallest point (the kit's tables start at 18.6 ps), cell_leakage_power (static; CMOS power is mostly
        dynamic, proportional to the switching rate, which the Liberty's internal_power tables hold).
Nothing is typed in: every figure is read from the files named above.
"""
import argparse
import json
import re
import sys

import yaml

TRANS_PS = 15.0
LOAD_FF = 15.0


def lib_cell(text, name):
    m = re.search(r"\bcell \(\"?" + re.escape(name) + r"\"?\) \{", text)
    if not m:
        sys.exit(f"kitcompare: no cell {name} in the kit Liberty")
    depth, i = 1, m.end()
    while depth:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return text[m.end():i]


def table(block, kind):
    m = re.search(kind + r" \([^)]*\) \{\s*index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);\s*values \((.*?)\);",
                  block, re.S)
    if not m:
        return None
    i1 = [float(x) for x in m.group(1).split(",")]
    i2 = [float(x) for x in m.group(2).split(",")]
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r"\"([^\"]*)\"", m.group(3))]
    return i1, i2, rows


def interp(i1, i2, rows, x, y):
    def seg(ax, v):
        v = min(max(v, ax[0]), ax[-1])
        for k in range(len(ax) - 1):
            if v <= ax[k + 1]:
                return k, (v - ax[k]) / (ax[k + 1] - ax[k])
        return len(ax) - 2, 1.0
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    r0 = rows[a][b] + fb * (rows[a][b + 1] - rows[a][b])
    r1 = rows[a + 1][b] + fb * (rows[a + 1][b + 1] - rows[a + 1][b])
    return r0 + fa * (r1 - r0)


def kit_figures(text, kcell, kpin, kout):
    blk = lib_cell(text, kcell)
    area = float(re.search(r"area : ([\d.]+);", blk).group(1))
    leak_pw = float(re.search(r"cell_leakage_power : ([\d.eE+-]+);", blk).group(1))
    pin = re.search(r"pin \(" + re.escape(kout) + r"\) \{", blk)
    timings = [m for m in re.finditer(r"timing \(\) \{", blk[pin.end():])]
    for t in timings:
        sub = blk[pin.end() + t.end():]
        rp = re.search(r"related_pin : \"([^\"]+)\";", sub).group(1)
        if rp == kpin:
            rise, fall = table(sub, "cell_rise"), table(sub, "cell_fall")
            d = [interp(*tb, TRANS_PS / 1e3, LOAD_FF / 1e3) * 1e3 for tb in (rise, fall)]
            return area, sum(d) / 2, leak_pw, min(rise[0])
    sys.exit(f"kitcompare: {kcell} has no timing arc from {kpin} to {kout}")


def ours(ch, corner, arc):
    c = ch["corners"][corner]
    a = c["arcs"][arc]
    d = [interp(a["index_1"], a["index_2"], a[k], TRANS_PS, LOAD_FF) for k in ("cell_rise", "cell_fall")]
    op = c["op"]
    return sum(d) / 2, op["idd_ma"] * op["vdd"]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--kit-lib-typ", required=True)
    ap.add_argument("--kit-lib-slow", required=True)
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args()
    kit = {"typ": open(a.kit_lib_typ).read(), "slow": open(a.kit_lib_slow).read()}
    out = ["| cell | corner | arc | area (um2) | delay 15 ps / 15 fF (ps) | static power (mW) | kit cell | kit arc | "
           "kit area (um2) | kit delay (ps) | kit leakage (nW) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell in a.cells:
        desc = yaml.safe_load(open(f"cells/{cell}/{cell}.desc"))
        kn = desc.get("kit_nearest")
        if not kn:
            sys.exit(f"kitcompare: cells/{cell}/{cell}.desc has no kit_nearest")
        ch = json.load(open(f"cells/{cell}/char.json"))
        for corner in ("typ", "slow"):
            for ours_pin, kit_pin in kn["pins"].items():
                arc = next(k for k, v in ch["corners"][corner]["arcs"].items() if k.startswith(ours_pin + "_"))
                delay, p_mw = ours(ch, corner, arc)
                karea, kdelay, kleak, kmin = kit_figures(kit[corner], kn["cell"], kit_pin, kn["output"])
                out.append(f"| {cell} | {corner} | {arc.replace('_', '->')} | {ch['area_um2']:.1f} | {delay:.1f} | "
                           f"{p_mw:.2f} | {kn['cell']} | {kit_pin}->{kn['output']} | {karea:.1f} | {kdelay:.1f} | "
                           f"{kleak / 1e3:.2f} |")
    out.append("")
    out.append(f"Ours: extracted netlist, `make char CELL=x` (cells/x/char.json), VDD of `make size`. Kit: "
               f"{a.kit_lib_typ.split('/')[-1]} (typ) and {a.kit_lib_slow.split('/')[-1]} (slow); its delay at "
               f"{LOAD_FF:.0f} fF with the input transition clamped to its smallest table point "
               f"({kmin * 1e3:.1f} ps). Made by `make kit-compare` (bench/char/kitcompare.py).")
    print("\n".join(out))


if __name__ == "__main__":
    main()
