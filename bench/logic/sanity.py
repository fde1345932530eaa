#!/usr/bin/env python3
"""Schematic-level sanity bench of a combinational CML cell (issue 11, phase A): the hand CDL in ngspice.

  sanity.py --cell C --out DIR [--sizes build/sizing] [--corners typ slow fast] [--fanouts 1 4] [--jobs 2]
  sanity.py --cell C ... --cdl OTHER.cdl        (a damaged copy: the bench must fail)

Everything is read, never written in: the circuit from cells/C/C.cdl, the pins (pairs, levels, which inputs
need the MOS swing) from cells/C/C.desc, the function from cells/C/C.v (Icarus gives the expected bits), supply,
swings and limits from `make size` (build/sizing/budget.csv, sizes.csv), the HBT switching swing per corner from
bench/ft/results/levels.csv.

Deck (one ngspice process per corner and fanout):
  * VDD from budget.csv (slow: - supply_tolerance, fast: + supply_tolerance), ramped from 0 V over RAMP (the
    pattern starts at T0); VB from a copy of rg_bias_1
    (reference resistor + diode nMOS, sizes.csv); every device of the CDL flattened with a 0 V source in each
    HBT collector (its current);
  * inputs: ideal CML sources, high VDD, low VDD - swing (swing_hbt, or swing_mos for pins marked `swing: mos`),
    20 ps ramps; pins at `level: follower` are driven through emitter followers sized as the shared clock
    followers of rg_dff_1 (sizes.csv), at VB;
  * load: FANOUT further instances of the cell, their first HBT-level input on the outputs, their other inputs
    held static;
  * pattern: a de Bruijn sequence over all input combinations (every transition once), BIT_T per bit.
Checks (FAIL lines, exit 1): every sampled bit equals the Verilog model; the settled single-ended output swing is at
least the stated swing (typ, desc swing_mV) or the corner's HBT switching swing (slow, fast; levels.csv); every HBT
Vce < vce_limit over the transient; every HBT's settled collector current (at the sample points) <= ICMAX x Nx
at the fast corner (budget.csv icmax key; the transient peak is reported); every nMOS
Vgs < vgs_limit. Results: DIR/<corner>_fo<N>/result.json and DIR/summary.txt.
"""
import argparse
import concurrent.futures
import csv
import json
import os
import re
import shutil
import subprocess
import sys

import yaml

CORNERS = {  # name: (mos, hbt, res, temp, supply sign)
    "typ": ("mos_tt", "hbt_typ", "res_typ", 27, 0),
    "slow": ("mos_ss", "hbt_wcs", "res_wcs", 85, -1),
    "fast": ("mos_ff", "hbt_bcs", "res_bcs", 27, +1),
}
SRC_EDGE = 20e-12   # 0-100 % ramp of the ideal sources
BIT_T = 100e-12     # bit slot; the output is sampled SAMPLE_BEFORE the end of the slot
SAMPLE_BEFORE = 10e-12
TSTEP = 0.5e-12
RAMP = 200e-12      # supply ramp from 0 V (a trivial operating point for any number of instances)
T0 = 2e-9           # the pattern starts here (self-heating settles within about 1.5 ns after the ramp)


def si(v):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        raise ValueError(v)
    mult = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(m.group(1)) * mult[m.group(2).lower()]


def read_cdl(path, cell):
    pins, devs, inside, lines = None, [], False, []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for n, line in enumerate(lines, 1):
        t = line.split()
        if not t or line.startswith("*"):
            continue
        if t[0].upper() == ".SUBCKT" and t[1] == cell:
            pins, inside = t[2:], True
        elif t[0].upper() == ".ENDS":
            inside = False
        elif inside:
            params = {k.lower(): v for k, v in (x.split("=", 1) for x in t[1:] if "=" in x)}
            nodes = [x for x in t[1:] if "=" not in x]
            kind = {"Q": "npn", "M": "nmos", "R": "res"}.get(t[0][0].upper())
            want = {"npn": 5, "nmos": 5, "res": 4}.get(kind)
            if kind is None or len(nodes) != want:
                sys.exit(f"{path}: line {n}: cannot read device '{line.strip()}' (Q/M/R with {want} nodes + model)")
            devs.append({"name": t[0], "kind": kind, "model": nodes[-1], "nodes": nodes[:-1], "params": params})
    if pins is None:
        sys.exit(f"{path}: no .SUBCKT {cell}")
    return pins, devs


def read_csv_rows(path):
    return list(csv.DictReader(open(path)))


class Deck:
    def __init__(self):
        self.lines, self.hbts, self.moss = [], [], []

    def npn(self, name, c, b, e, nx):
        self.lines.append(f"vic_{name} {c} ic_{name} 0")
        self.lines.append(f"X{name} ic_{name} {b} {e} 0 npn13G2 Nx={int(nx)}")
        self.hbts.append({"name": name, "c": c, "b": b, "e": e, "nx": int(nx)})

    def nmos(self, name, d, g, s, w, l, ng):
        self.lines.append(f"X{name} {d} {g} {s} 0 sg13_lv_nmos w={w:.4g}u l={l:.4g}u ng={int(ng)}")
        self.moss.append({"name": name, "d": d, "g": g, "s": s})

    def res(self, name, a, b, model, w, l):
        self.lines.append(f"X{name} {a} {b} 0 {model} w={w:.4g}u l={l:.4g}u")

    def instance(self, tag, pins, devs, conn):
        """Flatten one instance of the CDL: pins -> conn[pin], inner nets -> tag_net, VSS -> 0."""
        def node(n):
            if n in conn:
                return conn[n]
            return f"{tag}_{n}".lower()
        for d in devs:
            nm = f"{tag}_{d['name']}".lower()
            nd = [node(x) for x in d["nodes"]]
            p = d["params"]
            if d["kind"] == "npn":
                self.npn(nm, nd[0], nd[1], nd[2], int(p.get("nx", "1")))
            elif d["kind"] == "nmos":
                self.nmos(nm, nd[0], nd[1], nd[2], si(p["w"]) * 1e6, si(p["l"]) * 1e6, int(p.get("ng", "1")))
            else:
                self.res(nm, nd[0], nd[1], d["model"], si(p["w"]) * 1e6, si(p["l"]) * 1e6)


def de_bruijn(k, n=2):
    a, seq = [0] * k * n, []

    def db(t, p):
        if t > n:
            if n % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    return seq + seq[:n - 1]


def expected_bits(a, inputs, outputs, vectors, work):
    """Icarus: the Verilog model under the same vectors; returns one dict out -> '0'/'1'/'x' per vector."""
    os.makedirs(work, exist_ok=True)
    regs = [p for i in inputs for p in (i["pin"], i["pair"])]
    outs = [p for o in outputs for p in (o["pin"], o["pair"])]
    tb = ["`timescale 1ns / 1ps", "module tb;", "  reg " + ", ".join(regs) + ";",
          "  wire " + ", ".join(outs) + ";",
          f"  {a.cell} dut (" + ", ".join(f".{p}({p})" for p in regs + outs) + ");", "  initial begin"]
    for v in vectors:
        for i, bit in zip(inputs, v):
            tb.append(f"    {i['pin']} = 1'b{bit}; {i['pair']} = 1'b{1 - bit};")
        tb.append("    #1 $display(\"" + " ".join("%b" for _ in outs) + "\", " + ", ".join(outs) + ");")
    tb += ["    $finish;", "  end", "endmodule"]
    open(os.path.join(work, "tb.v"), "w").write("\n".join(tb) + "\n")
    vvp = os.path.join(work, "tb.vvp")
    subprocess.run(["iverilog", "-o", vvp, os.path.join(work, "tb.v"), a.verilog], check=True)
    out = subprocess.run(["vvp", "-n", vvp], check=True, capture_output=True, text=True).stdout.split("\n")
    rows = [ln.split() for ln in out if ln.strip() and not ln.startswith("VCD")]
    rows = [r for r in rows if len(r) == len(outs)]
    if len(rows) != len(vectors):
        sys.exit(f"sanity: Icarus printed {len(rows)} rows for {len(vectors)} vectors")
    return [{o["pin"]: r[2 * k] for k, o in enumerate(outputs)} for r in rows]


def pwl(times_levels):
    return "pwl(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in times_levels) + ")"


def build(a, corner, fanout, pins, devs, desc, budget, sizes, vectors, inputs, outputs):
    mos, hbt, rlib, temp, sign = CORNERS[corner]
    vdd = budget["vdd"] * (1 + sign * budget["supply_tolerance"])
    d = Deck()
    d.lines += [f"* sanity bench {a.cell} {corner} FO{fanout}", f".lib cornerMOSlv.lib {mos}",
                f".lib cornerHBT.lib {hbt}", f".lib cornerRES.lib {rlib}", f".temp {temp}",
                f"vdd vdd 0 pwl(0 0 {RAMP:.3e} {vdd:.4f})"]
    bias = sizes[("rg_bias_1", "mirror reference")]
    d.res("rref", "vdd", "vbn", bias["extra_kind"], float(bias["extra_w_um"]), float(bias["extra_l_um"]))
    d.nmos("mref", "vbn", "vbn", "0", float(bias["tail_w_um"]), float(bias["tail_l_um"]), int(bias["tail_ng"]))
    ef = sizes[("rg_dff_1", "clock followers (shared)")]
    tail_l = float(sizes[(a.cell, next(s for (c, s) in sizes if c == a.cell))]["tail_l_um"])

    def follower(tag, base, out):
        d.npn("qf_" + tag, "vdd", base, out, int(ef["nx_ef"]))
        d.nmos("mf_" + tag, out, "vbn", "0", float(ef["efsrc_w_um"]), tail_l, int(ef["efsrc_ng"]))

    def source(name, node, bits, swing):
        """bits: list per slot (0/1); an ideal CML source hung from VDD (node = VDD - drop: high 0, low swing),
        ramps of SRC_EDGE at slot starts; the first slot starts at T0, after the supply ramp."""
        hi, lo = 0.0, swing
        pts, prev = [(0.0, hi if bits[0] else lo)], bits[0]
        for k, b in enumerate(bits[1:], 1):
            if b != prev:
                t0 = T0 + k * BIT_T
                pts += [(t0, hi if prev else lo), (t0 + SRC_EDGE, hi if b else lo)]
                prev = b
        d.lines.append(f"v{name} vdd {node} {pwl(pts)}")

    def drive(inst, pinfo, bits, nodes):
        """Drive pin/pair of an instance with bits (or a constant list); returns nothing, fills nodes."""
        swing = budget["swing_mos"] if pinfo.get("swing") == "mos" else budget["swing_hbt"]
        for p, bb in ((pinfo["pin"], bits), (pinfo["pair"], [1 - b for b in bits])):
            n = f"{inst}_{p}".lower()
            if pinfo["level"] == "follower":
                source(f"{inst}_{p}".lower(), n + "_src", bb, swing)
                follower(f"{inst}_{p}".lower(), n + "_src", n)
            elif pinfo["level"] == "hbt":
                source(f"{inst}_{p}".lower(), n, bb, swing)
            else:
                sys.exit(f"sanity: {a.cell}.desc: pin {p}: level {pinfo['level']} not known to this bench")
            nodes[p] = n

    n = len(vectors)
    conn = {"VDD": "vdd", "VSS": "0", "VB": "vbn"}
    for k, i in enumerate(inputs):
        drive("dut", i, [v[k] for v in vectors], conn)
    for o in outputs:
        conn[o["pin"]], conn[o["pair"]] = o["pin"].lower(), o["pair"].lower()
    d.instance("dut", pins, devs, conn)
    # loads: the first HBT-level input with the HBT swing of FANOUT further instances on the first output
    load_in = next(i for i in inputs if i["level"] == "hbt" and i.get("swing") != "mos")
    out0 = outputs[0]
    for f in range(fanout):
        lc = {"VDD": "vdd", "VSS": "0", "VB": "vbn", load_in["pin"]: conn[out0["pin"]],
              load_in["pair"]: conn[out0["pair"]]}
        for i in inputs:
            if i is not load_in:
                drive(f"ld{f}", i, [1] * n, lc)
        for o in outputs:
            lc[o["pin"]], lc[o["pair"]] = f"ld{f}_{o['pin']}".lower(), f"ld{f}_{o['pair']}".lower()
        d.instance(f"ld{f}", pins, devs, lc)
    d.lines.append(".options method=gear reltol=1e-4")
    tstop = T0 + n * BIT_T
    vecs = ["v(" + conn[o["pin"]] + ")" for o in outputs] + ["v(" + conn[o["pair"]] + ")" for o in outputs]
    nodes = sorted({x for q in d.hbts for x in (q["c"], q["b"], q["e"])} |
                   {x for m in d.moss for x in (m["d"], m["g"], m["s"])} - {"0"})
    vecs += [f"v({x})" for x in nodes if x not in [v[2:-1] for v in vecs]]
    vecs += [f"i(vic_{q['name']})" for q in d.hbts] + ["i(vdd)"]
    d.lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
                f"tran {TSTEP:.3e} {tstop:.4e} {T0 - BIT_T:.4e}", "wrdata out.txt " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(d.lines) + "\n", d, conn, vdd


def run_one(task):
    a, corner, fanout, ctx = task
    pins, devs, desc, budget, sizes, vectors, inputs, outputs, expect, levels = ctx
    deck, d, conn, vdd = build(a, corner, fanout, pins, devs, desc, budget, sizes, vectors, inputs, outputs)
    wd = os.path.join(a.out, f"{corner}_fo{fanout}")
    os.makedirs(wd, exist_ok=True)
    shutil.copy(a.spiceinit, os.path.join(wd, ".spiceinit"))
    open(os.path.join(wd, "deck.cir"), "w").write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=wd, env=env, capture_output=True, text=True)
    open(os.path.join(wd, "ngspice.log"), "w").write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.exists(os.path.join(wd, "out.txt")):
        return corner, fanout, [f"FAIL ngspice exit {r.returncode} (see {wd}/ngspice.log)"], {}
    with open(os.path.join(wd, "out.txt")) as f:
        head = f.readline().split()
        data = [list(map(float, ln.split())) for ln in f if ln.strip()]
    col = {h: k for k, h in enumerate(head)}
    t = [row[0] for row in data]

    def at(name, time):
        c = col[name]
        lo, hi = 0, len(t) - 1
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if t[mid] <= time:
                lo = mid
            else:
                hi = mid
        f = 0 if t[hi] == t[lo] else (time - t[lo]) / (t[hi] - t[lo])
        return data[lo][c] + f * (data[hi][c] - data[lo][c])

    msgs, info = [], {"corner": corner, "fanout": fanout, "vdd": vdd}
    # function and swing
    bad, highs, lows = 0, {}, {}
    for k, exp in enumerate(expect):
        ts = T0 + (k + 1) * BIT_T - SAMPLE_BEFORE
        for o in outputs:
            vz, vzn = at("v(" + conn[o["pin"]] + ")", ts), at("v(" + conn[o["pair"]] + ")", ts)
            got = "1" if vz > vzn else "0"
            if got != exp[o["pin"]]:
                bad += 1
                if bad <= 5:
                    msgs.append(f"FAIL bit {k} {o['pin']}: model {exp[o['pin']]}, circuit {got} "
                                f"(V {vz:.3f} / {vzn:.3f})")
            highs.setdefault(o["pin"], []).append(max(vz, vzn))
            lows.setdefault(o["pin"], []).append(min(vz, vzn))
    info["bits"], info["bits_differing"] = len(expect) * len(outputs), bad
    want = desc["swing_mV"] * 1e-3 if corner == "typ" else levels[corner if corner in levels else "typ"]
    info["swing_required"] = want
    for o in outputs:
        sw = min(highs[o["pin"]]) - max(lows[o["pin"]])   # the worst settled single-ended swing
        info[f"swing_{o['pin']}"] = sw
        if sw < want:
            msgs.append(f"FAIL {o['pin']}: settled single-ended swing {sw * 1e3:.0f} mV < "
                        f"{want * 1e3:.0f} mV required at {corner}")
    # device limits over the whole transient
    def vmax(expr):   # over the pattern (after the supply ramp)
        return max(expr(row) for row in data if row[0] >= T0)  # (rows start one slot before T0)

    def v(row, node):
        return 0.0 if node == "0" else row[col[f"v({node})"]]
    vce, ic, worst_vce, worst_ic, ic_peak, worst_pk = 0, 0, "", "", 0, ""
    limit_ic = budget.get("icmax_ma_per_nx")
    for q in d.hbts:
        x = vmax(lambda row: v(row, q["c"]) - v(row, q["e"]))
        if x > vce:
            vce, worst_vce = x, q["name"]
        if x >= budget["vce_limit"]:
            msgs.append(f"FAIL {q['name']}: Vce {x:.3f} V >= {budget['vce_limit']:.2f} V")
        # settled current (at the sample points): ICMAX is a bias limit; edges charge gates for a few ps
        i = max(at(f"i(vic_{q['name']})", T0 + (k + 1) * BIT_T - SAMPLE_BEFORE) for k in range(len(expect))) * 1e3
        pk = vmax(lambda row: row[col[f"i(vic_{q['name']})"]]) * 1e3
        if pk / q["nx"] > ic_peak:
            ic_peak, worst_pk = pk / q["nx"], q["name"]
        if i / q["nx"] > ic:
            ic, worst_ic = i / q["nx"], q["name"]
        if corner == "fast":
            if limit_ic is None:
                msgs.append("FAIL no ICMAX limit (icmax_ma_per_nx) in budget.csv: HBT current not checked")
                limit_ic = float("inf")
            elif i > limit_ic * q["nx"]:
                msgs.append(f"FAIL {q['name']}: collector current {i:.2f} mA > ICMAX {limit_ic:.2f} mA x Nx={q['nx']}")
    vgs, worst_vgs, vds, worst_vds = 0, "", 0, ""
    for m in d.moss:
        x = vmax(lambda row: v(row, m["g"]) - v(row, m["s"]))
        y = vmax(lambda row: v(row, m["d"]) - v(row, m["s"]))
        if x > vgs:
            vgs, worst_vgs = x, m["name"]
        if y > vds:
            vds, worst_vds = y, m["name"]
        if x >= budget["vgs_limit"]:
            msgs.append(f"FAIL {m['name']}: Vgs {x:.3f} V >= {budget['vgs_limit']:.2f} V")
    idd = -sum(at("i(vdd)", T0 + (k + 1) * BIT_T - SAMPLE_BEFORE) for k in range(len(expect))) / len(expect)
    info.update(vce_max=vce, vce_dev=worst_vce, ic_per_nx_max_ma=ic, ic_dev=worst_ic,
                ic_per_nx_peak_ma=ic_peak, ic_peak_dev=worst_pk, vgs_max=vgs, vgs_dev=worst_vgs,
                vds_max=vds, vds_dev=worst_vds, idd_ma=idd * 1e3)
    json.dump({"info": info, "msgs": msgs}, open(os.path.join(wd, "result.json"), "w"), indent=1)
    return corner, fanout, msgs, info


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", required=True)
    ap.add_argument("--cdl")
    ap.add_argument("--verilog")
    ap.add_argument("--desc")
    ap.add_argument("--sizes", default="build/sizing")
    ap.add_argument("--levels", default="bench/ft/results/levels.csv")
    ap.add_argument("--spiceinit", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--corners", nargs="*", default=list(CORNERS))
    ap.add_argument("--fanouts", nargs="*", type=int)
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    c = a.cell
    a.cdl = a.cdl or f"cells/{c}/{c}.cdl"
    a.verilog = a.verilog or f"cells/{c}/{c}.v"
    a.desc = a.desc or f"cells/{c}/{c}.desc"
    desc = yaml.safe_load(open(a.desc))
    pins, devs = read_cdl(a.cdl, c)
    budget = {r["name"]: float(r["value"]) for r in read_csv_rows(os.path.join(a.sizes, "budget.csv"))}
    icmax = [k for k in budget if k.startswith("icmax")]
    if icmax and "icmax_ma_per_nx" not in budget:
        budget["icmax_ma_per_nx"] = budget[icmax[0]]
    sizes = {(r["cell"], r["stage"]): r for r in read_csv_rows(os.path.join(a.sizes, "sizes.csv"))}
    if not any(cc == c for cc, _ in sizes):
        sys.exit(f"sanity: {c} not in {a.sizes}/sizes.csv")
    levels = {r["corner"]: float(r["value"]) for r in read_csv_rows(a.levels) if r["name"] == "hbt_switch_swing"}
    inputs, outputs = [], []
    for p, v in desc["pins"].items():
        if v["dir"] in ("input", "output"):
            (inputs if v["dir"] == "input" else outputs).append(dict(v, pin=p))
        if p not in pins:
            sys.exit(f"sanity: {a.desc}: pin {p} is not a pin of .SUBCKT {c} in {a.cdl}")
        if "pair" in v and v["pair"] not in pins:
            sys.exit(f"sanity: {a.desc}: pair {v['pair']} of {p} is not a pin of .SUBCKT {c} in {a.cdl}")
    seq = de_bruijn(2 ** len(inputs))
    vectors = [[(s >> (len(inputs) - 1 - k)) & 1 for k in range(len(inputs))] for s in seq]
    expect = expected_bits(a, inputs, outputs, vectors, os.path.join(a.out, "verilog"))
    fanouts = a.fanouts or desc.get("fanout", [1])
    ctx = (pins, devs, desc, budget, sizes, vectors, inputs, outputs, expect, levels)
    tasks = [(a, cr, fo, ctx) for cr in a.corners for fo in fanouts]
    with concurrent.futures.ProcessPoolExecutor(max_workers=a.jobs) as ex:
        results = list(ex.map(run_one, tasks))
    lines, failed = [f"sanity {c} ({a.cdl}): {len(vectors)} vectors x {BIT_T * 1e12:.0f} ps, de Bruijn over "
                     f"{len(inputs)} inputs", "| corner | FO | bits | differing | swing (mV) | required | I_VDD (mA) | "
                     "max Vce (V) | settled Ic/Nx (mA) | peak Ic/Nx (mA) | max Vgs (V) | max Vds (V) |", "|---|---|---|---|---|---|---|---|---|---|---|---|"], 0
    for corner, fo, msgs, info in results:
        if info:
            sw = min(info[f"swing_{o['pin']}"] for o in outputs)
            lines.append(f"| {corner} | {fo} | {info['bits']} | {info['bits_differing']} | {sw * 1e3:.0f} | "
                         f"{info['swing_required'] * 1e3:.0f} | {info['idd_ma']:.2f} | {info['vce_max']:.3f} "
                         f"({info['vce_dev']}) | {info['ic_per_nx_max_ma']:.2f} ({info['ic_dev']}) | "
                         f"{info['ic_per_nx_peak_ma']:.2f} ({info['ic_peak_dev']}) | "
                         f"{info['vgs_max']:.3f} ({info['vgs_dev']}) | {info['vds_max']:.3f} ({info['vds_dev']}) |")
        for m in msgs:
            lines.append(f"  {corner} FO{fo}: {m}")
            failed += 1
    lines.append(f"sanity {c}: " + ("PASS" if not failed else f"FAIL ({failed} failing checks)"))
    open(os.path.join(a.out, "summary.txt"), "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
