#!/usr/bin/env python3
"""Schematic-level sanity bench of a cell's hand CDL (before layout), driven by its .desc.

For every corner (typ, slow, fast) one ngspice transient of the hand CDL:
  * supply VDD from budget.csv (slow: VDD - tol, fast: VDD + tol); VB from a copy of rg_bias_1: its hand CDL when
    cells/rg_bias_1/rg_bias_1.cdl exists (pins VB VDD VSS), else the mirror reference of sizes.csv
    (reference resistor + diode nMOS);
  * every input pair of the .desc from complementary ideal CML sources at its level (hbt: VDD / VDD - swing_hbt),
    a bit pattern (PRBS7 bits, BIT_T per bit, EDGE ramps);
  * every output pair loaded as the .desc states: `load_ohm` (a resistor to VDD on each output) or
    `load: {cell, pin}` (FANOUT instances of that cell's hand CDL on the pin and its pair; the load cell's other
    inputs held at static levels) at the largest fanout of the .desc.
Checks (each prints FAIL and the bench exits 1):
  * every sampled output bit (sign of Z - ZN, BIT_T/8 before the end of each bit) equals the cell's Verilog model
    (Icarus, same pattern);
  * single-ended swing of every output (settled high - settled low) >= 90 % of the stated swing at typ,
    and at slow/fast >= 75 % (reported);
  * every HBT of the cell: Vce < 1.6 V (model vce_max), collector current <= ICMAX (3.5 mA) x Nx at every corner.
Writes --out/<corner>/deck.cir, ngspice.log, and --out/summary.txt (a table of the measured figures).
"""
import argparse
import concurrent.futures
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
BIT_T = 200e-12
EDGE = 20e-12
PRBS_BITS = 32
VCE_MAX = 1.6          # npn13G2 model vce_max (kit: BVceo 1.6 V target)
ICMAX_PER_NX = 3.5e-3  # kit: ICMAX 3.5 mA per 0.07 x 0.9 um2 emitter (SG13G2_os_process_spec 3.1)
SWING_FRAC = {"typ": 0.90, "slow": 0.75, "fast": 0.75}


def logical_lines(path):
    out = []
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def read_cdl(path, cell):
    pins, devs, inside = None, [], False
    for n, line in enumerate(logical_lines(path), 1):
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
            devs.append({"name": t[0], "model": nodes[-1], "nodes": nodes[:-1], "params": params, "line": n})
    if pins is None:
        sys.exit(f"{path}: no .SUBCKT {cell}")
    return pins, devs


def to_ngspice(path, cell, sense=False):
    """The hand CDL as an ngspice subcircuit of the kit's device subcircuits. With sense, each HBT's collector
    gets a 0 V source (vic_<name>) to read its current. Returns text and the HBT list."""
    pins, devs = read_cdl(path, cell)
    out, hbts = [f".subckt {cell} {' '.join(pins)}"], []
    for d in devs:
        name, p, nodes = d["name"], d["params"], d["nodes"]
        if p.get("m", "1") != "1":
            sys.exit(f"{path}:{d['line']}: m={p['m']} not supported by the bench")
        k = name[0].upper()
        if k == "Q":
            c, b, e, s = nodes
            nx = p.get("nx", "1")
            cc = f"{c}__{name}" if sense else c
            out.append(f"X{name} {cc} {b} {e} {s} {d['model']} Nx={nx}")
            if sense:
                out.append(f"vic_{name} {c} {cc} 0")
            hbts.append({"name": name, "c": c, "b": b, "e": e, "nx": int(nx)})
        elif k == "M":
            dd, g, s, b = nodes
            out.append(f"X{name} {dd} {g} {s} {b} {d['model']} w={p['w']} l={p['l']} ng={p.get('ng', '1')}")
        elif k == "R":
            a, b, s = nodes
            out.append(f"X{name} {a} {b} {s} {d['model']} w={p['w']} l={p['l']}")
        else:
            sys.exit(f"{path}:{d['line']}: device letter {k} not known to the bench")
    out.append(f".ends {cell}")
    return "\n".join(out), pins, hbts


def prbs7(n, seed=0x7F):
    s, bits = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        bits.append(b)
    return bits


def pwl_pair(bits, hi, lo):
    pp, pn = [(0.0, hi if bits[0] else lo)], [(0.0, lo if bits[0] else hi)]
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            t = i * BIT_T
            a, b = (hi, lo) if bits[i - 1] else (lo, hi)
            pp += [(t, a), (t + EDGE, b)]
            pn += [(t, b), (t + EDGE, a)]
    f = lambda pts: "pwl(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in pts) + ")"  # noqa: E731
    return f(pp), f(pn)


def read_table(path):
    import csv
    return list(csv.DictReader(open(path)))


def verilog_bits(a, desc, ins, outs, pattern):
    """Outputs of the Verilog model for each bit slot (dict out-pin -> list of '0'/'1'/'x')."""
    d = os.path.join(a.out, "verilog")
    os.makedirs(d, exist_ok=True)
    allpins = []
    for p in ins + outs:
        allpins += [p, desc["pins"][p]["pair"]]
    tb = ["`timescale 1ns / 1ps", "module tb;"]
    tb += [f"  reg {p}, {desc['pins'][p]['pair']};" for p in ins]
    tb += [f"  wire {p}, {desc['pins'][p]['pair']};" for p in outs]
    tb.append(f"  {a.cell} dut (" + ", ".join(f".{p}({p})" for p in allpins) + ");")
    tb.append("  initial begin")
    n = len(next(iter(pattern.values())))
    for i in range(n):
        for p in ins:
            tb.append(f"    {p} = 1'b{pattern[p][i]}; {desc['pins'][p]['pair']} = 1'b{1 - pattern[p][i]};")
        tb.append("    #1;")
        tb.append('    $display("' + " ".join(f"{p}=%b" for p in outs) + '"' + "".join(f", {p}" for p in outs) + ");")
    tb += ["    $finish;", "  end", "endmodule"]
    open(os.path.join(d, "tb.v"), "w").write("\n".join(tb) + "\n")
    r = subprocess.run(["iverilog", "-o", "tb.vvp", "tb.v", os.path.abspath(a.verilog)], cwd=d,
                       capture_output=True, text=True)
    if r.returncode:
        sys.exit(f"schem: iverilog failed on {a.verilog}:\n{r.stderr}")
    r = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=d, capture_output=True, text=True)
    res = {p: [] for p in outs}
    for line in r.stdout.splitlines():
        for tok in line.split():
            if "=" in tok:
                k, v = tok.split("=")
                if k in res:
                    res[k].append(v.lower())
    return res


def dut_conn(desc, pins):
    """Outer node of each pin of the cell under test."""
    conn = {}
    for p in pins:
        d = desc["pins"].get(p, {}).get("dir")
        conn[p] = {"bias": "vbn", "power": "vdd", "ground": "0"}.get(d, p.lower())
    return conn


def vname(n, conn):
    """ngspice vector of a node of the cell under test (a pin's outer node or an internal node)."""
    if n in conn:
        return "0" if conn[n] == "0" else f"v({conn[n]})"
    return f"v(xdut.{n.lower()})"


def build_deck(a, corner, desc, budget, sizes, dut_sub, hbts, ins, outs, pattern, fanout, open_load=False):
    mos, hbt, res, temp, sgn = CORNERS[corner]
    vdd = budget["vdd"] * (1 + sgn * budget.get("supply_tolerance", 0.1))
    dvh = budget["swing_hbt"]
    L = [f"* schematic bench of {a.cell}, corner {corner}", f".lib cornerMOSlv.lib {mos}",
         f".lib cornerHBT.lib {hbt}", f".lib cornerRES.lib {res}", f".temp {temp}", dut_sub,
         f"vdd vdd 0 {vdd:.4f}"]
    if os.path.exists(a.bias_cdl):
        sub, pins, _ = to_ngspice(a.bias_cdl, "rg_bias_1")
        L += ["* VB from the hand CDL of rg_bias_1", sub,
              "xbias " + " ".join({"VB": "vbn", "VDD": "vdd", "VSS": "0"}.get(p, "0") for p in pins) + " rg_bias_1"]
    else:
        b = sizes[("rg_bias_1", "mirror reference")]
        L += ["* VB from the mirror reference of sizes.csv (rg_bias_1 has no hand CDL yet)",
              f"XRref vdd vbn 0 {b['extra_kind']} w={float(b['extra_w_um']):.3f}u l={float(b['extra_l_um']):.3f}u",
              f"XMref vbn vbn 0 0 sg13_lv_nmos w={float(b['tail_w_um']):.3f}u l={float(b['tail_l_um']):.3f}u "
              f"ng={int(b['tail_ng'])}"]
    conn = {}
    for p in ins:
        lvl = desc["pins"][p].get("level")
        if lvl != "hbt":
            sys.exit(f"{a.desc}: input {p} level {lvl}: only hbt inputs are driven by this bench")
        pos, neg = pwl_pair(pattern[p], vdd, vdd - dvh)
        n = desc["pins"][p]["pair"]
        L += [f"vin_{p} {p.lower()} 0 {pos}", f"vin_{n} {n.lower()} 0 {neg}"]
    pins = dut_sub.splitlines()[0].split()[2:]
    conn = dut_conn(desc, pins)
    L.append("xdut " + " ".join(conn[p] for p in pins) + f" {a.cell}")
    # loads
    if "load_ohm" in desc:
        # second run (open_load): half the stated load, so that the output resistance follows from two swings
        # (a run with the outputs open would saturate the on HBT and spoil the figure)
        rl = float(desc["load_ohm"]) / (2 if open_load else 1)
        for p in outs:
            for q in (p, desc["pins"][p]["pair"]):
                L.append(f"rload_{q} vdd {q.lower()} {rl}")
    elif "load" in desc:
        lc, lp = desc["load"]["cell"], desc["load"]["pin"]
        lcdl = a.load_cdl or os.path.join("cells", lc, lc + ".cdl")
        if not os.path.exists(lcdl):
            sys.exit(f"{a.desc}: load cell {lc}: no hand CDL {lcdl}")
        lsub, lpins, _ = to_ngspice(lcdl, lc)
        ldesc_path = os.path.join(os.path.dirname(lcdl), lc + ".desc")
        lpair = None
        if os.path.exists(ldesc_path):
            lpair = yaml.safe_load(open(ldesc_path))["pins"].get(lp, {}).get("pair")
        lpair = lpair or lp + "N"
        L += [f"* load: {fanout} x {lc}.{lp}/{lpair} ({lcdl})", lsub,
              f"vld_h ldh 0 {vdd:.4f}", f"vld_l ldl 0 {vdd - dvh:.4f}"]
        for p in outs:
            for i in range(fanout):
                nodes = []
                for q in lpins:
                    if q == lp:
                        nodes.append(p.lower())
                    elif q == lpair:
                        nodes.append(desc["pins"][p]["pair"].lower())
                    elif q == "VB":
                        nodes.append("vbn")
                    elif q == "VDD":
                        nodes.append("vdd")
                    elif q == "VSS":
                        nodes.append("0")
                    elif q.endswith("N") and q[:-1] in lpins:
                        nodes.append("ldl")      # other inputs static: P high, N low
                    elif q + "N" in lpins:
                        nodes.append("ldh")
                    else:
                        nodes.append(f"ld_{p.lower()}{i}_{q.lower()}")
                # outputs of the load cell (Q/QN) would be driven by ldh/ldl above if named like inputs: keep them free
                L.append(f"xld_{p.lower()}{i} " + " ".join(nodes) + f" {lc}")
    else:
        sys.exit(f"{a.desc}: no load_ohm and no load: the bench needs the stated load")
    tstop = len(next(iter(pattern.values()))) * BIT_T
    vecs = [f"v({p.lower()})" for p in outs] + [f"v({desc['pins'][p]['pair'].lower()})" for p in outs]
    for h in hbts:
        vecs += [vname(h["c"], conn), vname(h["e"], conn), f"i(v.xdut.vic_{h['name'].lower()})"]
    vecs.append("i(vdd)")
    L += [".options method=gear", ".control", "set num_threads=1", "set noaskquit",
          f"tran 1p {tstop:.4e}", "set wr_singlescale", "set wr_vecnames",
          "wrdata out.dat " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(L) + "\n", vecs, vdd


def run_corner(task):
    a, corner, deck = task
    d = os.path.join(a.out, corner)
    os.makedirs(d, exist_ok=True)
    shutil.copy(a.spiceinit, os.path.join(d, ".spiceinit"))
    open(os.path.join(d, "deck.cir"), "w").write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=d, env=env, capture_output=True, text=True, timeout=1800)
    open(os.path.join(d, "ngspice.log"), "w").write(p.stdout + p.stderr)
    f = os.path.join(d, "out.dat")
    if p.returncode or not os.path.exists(f):
        return corner, None
    rows = [l.split() for l in open(f)]
    head = rows[0]
    data = [[float(x) for x in r] for r in rows[1:]]
    return corner, (head, data)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", required=True)
    ap.add_argument("--cdl")
    ap.add_argument("--desc")
    ap.add_argument("--verilog")
    ap.add_argument("--sizes", default="build/sizing/sizes.csv")
    ap.add_argument("--budget", default="build/sizing/budget.csv")
    ap.add_argument("--bias-cdl", default="cells/rg_bias_1/rg_bias_1.cdl")
    ap.add_argument("--load-cdl", default=None, help="hand CDL of the load cell (default cells/<load>/<load>.cdl)")
    ap.add_argument("--spiceinit", default="/opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    ap.add_argument("--corners", nargs="*", default=list(CORNERS))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    c = a.cell
    a.cdl = a.cdl or f"cells/{c}/{c}.cdl"
    a.desc = a.desc or f"cells/{c}/{c}.desc"
    a.verilog = a.verilog or f"cells/{c}/{c}.v"
    os.makedirs(a.out, exist_ok=True)
    desc = yaml.safe_load(open(a.desc))
    budget = {r["name"]: float(r["value"]) for r in read_table(a.budget)}
    sizes = {(r["cell"], r["stage"]): r for r in read_table(a.sizes)}
    ins = [p for p, v in desc["pins"].items() if v["dir"] == "input" and "pair" in v]
    outs = [p for p, v in desc["pins"].items() if v["dir"] == "output" and "pair" in v]
    pattern = {}
    for k, p in enumerate(ins):
        pattern[p] = prbs7(PRBS_BITS, seed=0x7F >> k or 1)
    expect = verilog_bits(a, desc, ins, outs, pattern)
    sub, pins, hbts = to_ngspice(a.cdl, c, sense=True)
    fanout = max(desc.get("fanout", [1]))
    tasks = []
    for corner in a.corners:
        deck, vecs, vdd = build_deck(a, corner, desc, budget, sizes, sub, hbts, ins, outs, pattern, fanout)
        tasks.append((a, corner, deck))
        if "back_termination_ohm" in desc:
            deck, _, _ = build_deck(a, corner, desc, budget, sizes, sub, hbts, ins, outs, pattern, fanout, True)
            tasks.append((a, corner + "-half", deck))
    fails, lines = [], []
    lines.append(f"schematic bench of {c} ({a.cdl}), load: "
                 + (f"{desc['load_ohm']} ohm to VDD" if "load_ohm" in desc else
                    f"{fanout} x {desc['load']['cell']}.{desc['load']['pin']}") + f", {PRBS_BITS} PRBS7 bits of "
                 f"{BIT_T * 1e12:.0f} ps; command: bench/schem/schem.py --cell {c}")
    lines.append("| corner | bits equal to Verilog | swing (mV) per output | min/stated | deck I(VDD) mA, mean | worst Vce (V) | "
                 "worst settled Ic/(3.5 mA x Nx) | worst peak Ic/(3.5 mA x Nx) |")
    lines.append("|---|---|---|---|---|---|---|---|")
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as ex:
        results = dict(ex.map(run_corner, tasks))
    stated = desc["swing_mV"] * 1e-3
    swings = {}
    for corner in [t[1] for t in tasks]:
        r = results[corner]
        if r is None:
            fails.append(f"FAIL {corner}: ngspice failed ({a.out}/{corner}/ngspice.log)")
            continue
        head, data = r
        col = {h: i for i, h in enumerate(head)}
        t = [row[0] for row in data]

        def at(name, tt):
            i = min(range(len(t)), key=lambda k: abs(t[k] - tt))
            return data[i][col[name]]
        nbits = len(next(iter(pattern.values())))
        sw_txt, minfrac, eq, tot = [], 9.0, 0, 0
        for p in outs:
            n = desc["pins"][p]["pair"]
            vp, vn = f"v({p.lower()})", f"v({n.lower()})"
            samp = [(at(vp, (i + 1) * BIT_T - BIT_T / 8), at(vn, (i + 1) * BIT_T - BIT_T / 8)) for i in range(nbits)]
            for i, (x, y) in enumerate(samp):
                bit = "1" if x - y > 0.25 * stated else ("0" if y - x > 0.25 * stated else "x")
                tot += 1
                if bit == expect[p][i]:
                    eq += 1
                else:
                    fails.append(f"FAIL {corner}: {p} bit {i} = {bit}, Verilog model {expect[p][i]}")
            for side, k in ((p, 0), (n, 1)):
                hi = [s[k] for i, s in enumerate(samp) if (expect[p][i] == "1") == (k == 0)]
                lo = [s[k] for i, s in enumerate(samp) if (expect[p][i] == "1") != (k == 0)]
                if hi and lo:
                    sw = min(hi) - max(lo)
                    sw_txt.append(f"{side} {sw * 1e3:.0f}")
                    minfrac = min(minfrac, sw / stated)
                    swings[(corner, side)] = sw
        if corner.endswith("-half"):
            base = corner[:-5]
            rl, rb = float(desc["load_ohm"]), float(desc["back_termination_ohm"])
            tol = float(desc.get("tolerance_pct", 20)) / 100
            rtxt = []
            for side in [q for p in outs for q in (p, desc["pins"][p]["pair"])]:
                if (base, side) not in swings or (corner, side) not in swings:
                    fails.append(f"FAIL {corner}: no swing of {side} to derive the output resistance")
                    continue
                # sw = I (Ro || R): 1/sw = (1/Ro + 1/R) / I for R = rl and rl / 2
                a1, a2 = 1 / swings[(base, side)], 1 / swings[(corner, side)]
                cur = (2 / rl - 1 / rl) / (a2 - a1)
                rout = 1 / (a1 * cur - 1 / rl)
                rtxt.append(f"{side} {rout:.1f}")
                if abs(rout - rb) > tol * rb:
                    fails.append(f"FAIL {base}: output resistance of {side} {rout:.1f} ohm, stated {rb:.0f} ohm "
                                 f"+-{tol * 100:.0f} %")
            lines.append(f"| {base} | output resistance (ohm, from the swings into R and R/2) | {', '.join(rtxt)} | | | | | |")
            continue
        if not corner.endswith("-half") and minfrac < SWING_FRAC[corner]:
            fails.append(f"FAIL {corner}: swing {minfrac * 100:.0f} % of the stated {stated * 1e3:.0f} mV "
                         f"(needs {SWING_FRAC[corner] * 100:.0f} %)")
        conn = dut_conn(desc, pins)
        wv, wvd, wi, wid, wp, wpd = 0, "", 0, "", 0, ""
        settled = [k for k, tt in enumerate(t) if (tt % BIT_T) > BIT_T * 7 / 8]
        for h in hbts:
            ic = f"i(v.xdut.vic_{h['name'].lower()})"
            cc = col.get(vname(h["c"], conn))
            ce = col.get(vname(h["e"], conn))
            for k, row in enumerate(data):
                vc = row[cc] if cc is not None else 0.0
                vce = vc - (row[ce] if ce is not None else 0.0)
                if vce > wv:
                    wv, wvd = vce, h["name"]
                fr = abs(row[col[ic]]) / (ICMAX_PER_NX * h["nx"])
                if fr > wp:
                    wp, wpd = fr, h["name"]
            for k in settled:  # the DC rating is checked on the settled current, the peak is reported
                fr = abs(data[k][col[ic]]) / (ICMAX_PER_NX * h["nx"])
                if fr > wi:
                    wi, wid = fr, h["name"]
        if wv >= VCE_MAX:
            fails.append(f"FAIL {corner}: {wvd} Vce {wv:.3f} V >= {VCE_MAX} V")
        if wi > 1.0:
            fails.append(f"FAIL {corner}: {wid} settled collector current {wi * 100:.0f} % of ICMAX x Nx")
        idd = -sum(row[col["i(vdd)"]] for row in data) / len(data)
        lines.append(f"| {corner} | {eq}/{tot} | {', '.join(sw_txt)} | {minfrac:.2f} | {idd * 1e3:.2f} | "
                     f"{wv:.3f} ({wvd}) | {wi:.2f} ({wid}) | {wp:.2f} ({wpd}) |")
    lines += fails
    lines.append("PASS" if not fails else f"{len(fails)} check(s) failed")
    open(os.path.join(a.out, "summary.txt"), "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
