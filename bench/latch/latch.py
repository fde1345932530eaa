#!/usr/bin/env python3
"""Extracted-netlist benches of a CML latch (issue 5): characterisation, bit pattern, toggle-rate sweep, OCTC.

Every size and level is read, never written in: the cell from the kpex netlist (build/cells/x/x.pex.spice) and its
CDL, the supply, swings and bias from `make size` (build/sizing/sizes.csv, budget.csv).

Setting of the cell under test (DUT), in every deck:
  * supply VDD from budget.csv (slow corner: VDD - supply_tolerance), tail gate VB from a copy of rg_bias_1
    (reference resistor + diode nMOS from sizes.csv), shared by every latch instance;
  * data D/DN from another extracted instance of the cell (driver), held transparent, whose inputs are ideal
    CML sources at the HBT level (VDD / VDD - swing_hbt) with SRC_EDGE ramps; the driver gives the DUT real
    CML levels and edges;
  * clock CK/CKN one emitter-follower shift lower: CML sources (VDD / VDD - swing_mos) into the shared clock
    followers of the DFF of the cell's drive (rg_dff_<d>: npn + current source at VB, sizes.csv), VB from
    rg_bias_1's hand CDL;
  * load: the data inputs of FANOUT extracted instances of the cell (held transparent by static followers).
Subcommands (each corner and run is its own ngspice process, run in parallel with --jobs; never num_threads):
  prep    sanitised copy of the extracted netlist (+ a damaged copy with one load resistor halved)
  char    bit-pattern transient at fanout 1 and FANOUT: current, swings, delays, rise/fall, Vce, samples
  toggle  divide-by-2 of two extracted latches, clock swept: highest clock rate with full swing and right bits
  octc    operating points -> eq. (7) of the reference paper
Results are JSON files under --out; checks print 'FAIL ...' lines and exit 1.
"""
import argparse
import concurrent.futures
import csv
import json
import math
import os
import random
import re
import shutil
import subprocess
import sys

CORNERS = {  # name: (mos, hbt, res, temp, supply factor)
    "typ": ("mos_tt", "hbt_typ", "res_typ", 27, 1.0),
    "slow": ("mos_ss", "hbt_wcs", "res_wcs", 85, 0.9),
}
SRC_EDGE = 20e-12      # 0-100 % ramp of the ideal CML sources (20 %-80 %: 12 ps), a CML stage's edge
BIT_T = 1e-9           # slot of the bit-pattern bench (clock period); D changes at T/4 and 3T/4
N_SLOTS = 32           # slots in the bit pattern
SEED = 5               # pattern seed (issue 5)
BVCEO_MODEL = 1.6      # npn13G2 model vce_max (kit: BVceo 1.6 V target)
BVCEO_MIN = 1.4        # kit's stated minimum BVceo: margin reported


# ---------------------------------------------------------------- inputs
def read_sizes(path, cell):
    rows = [r for r in csv.DictReader(open(path))]
    by = {(r["cell"], r["stage"]): r for r in rows}
    own = [r for r in rows if r["cell"] == cell]
    if not own:
        sys.exit(f"latch: {cell} not in {path}")
    return by, own[0]


BIAS_CDL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "cells", "rg_bias_1", "rg_bias_1.cdl")


def bias_subckt(path):
    """rg_bias_1's hand CDL as an ngspice subcircuit of the kit's device subcircuits."""
    out, name = [], None
    for n, raw in enumerate(open(path), 1):
        f = raw.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].upper() == ".SUBCKT":
            name = f[1]
            out.append(f".subckt {name} {' '.join(f[2:])}")
        elif f[0].upper() == ".ENDS":
            out.append(".ends")
            break
        else:
            p = {x.split("=")[0].lower(): x.split("=")[1] for x in f if "=" in x}
            words = [w for w in f if "=" not in w]
            keep = {"M": ("w", "l", "ng"), "Q": ("nx",), "R": ("w", "l")}.get(f[0][0].upper())
            if keep is None:
                sys.exit(f"{path}:{n}: unknown device letter '{f[0][0]}'")
            out.append(f"X{f[0]} {' '.join(words[1:])} " +
                       " ".join(f"{'Nx' if k == 'nx' else k}={p[k]}" for k in keep if k in p))
    return name, out


def read_budget(path):
    return {r["name"]: float(r["value"]) for r in csv.DictReader(open(path))}


def logical_lines(path):
    out = []
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def si(v):
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", v)
    if not m:
        raise ValueError(v)
    mult = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    suf = m.group(2).lower()
    return float(m.group(1)) * mult.get(suf, 1)


def parse_netlist(path, cell):
    """Devices of the kpex netlist: list of dicts (name, model, nodes, params), caps, ports."""
    ports, devs, caps, inside = None, [], [], False
    for line in logical_lines(path):
        t = line.split()
        if not t or line.startswith("*"):
            continue
        if t[0].upper() == ".SUBCKT" and t[1] == cell:
            ports, inside = t[2:], True
            continue
        if t[0].upper() == ".ENDS":
            inside = False
            continue
        if not inside:
            continue
        if t[0][0] in "Xx":
            nodes = [x for x in t[1:] if "=" not in x]
            model = nodes.pop()
            params = {k.lower(): v for k, v in (x.split("=", 1) for x in t[1:] if "=" in x)}
            devs.append({"name": t[0], "model": model, "nodes": nodes, "params": params})
        elif t[0][0] in "Cc":
            caps.append((t[0], t[1], t[2], si(t[3])))
    if ports is None:
        sys.exit(f"latch: no .SUBCKT {cell} in {path}")
    return ports, devs, caps


def read_cdl(path, cell):
    pins, devs, inside = None, [], False
    for line in logical_lines(path):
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
            devs.append({"name": t[0], "model": nodes[-1], "nodes": nodes[:-1], "params": params})
    return pins, devs


def clean(node):
    """kpex internal nets are '\\$N': make them plain ngspice names."""
    return "int" + node[2:] if node.startswith("\\$") else node


# ---------------------------------------------------------------- prep
def prep(a):
    ports, devs, caps = parse_netlist(a.pex, a.cell)
    os.makedirs(a.out, exist_ok=True)
    hbts = [{"name": d["name"], "c": clean(d["nodes"][0]), "b": clean(d["nodes"][1]), "e": clean(d["nodes"][2])}
            for d in devs if d["model"].lower().startswith("npn")]
    if not hbts:
        sys.exit("latch: no npn in the extracted netlist")
    loads = [d for d in devs if d["model"].lower() in ("rppd", "rsil", "rhigh")
             and {d["nodes"][0], d["nodes"][1]} in ({"VDD", "Q"}, {"VDD", "QN"})]
    if not any("Q" in d["nodes"][:2] for d in loads) or not any("QN" in d["nodes"][:2] for d in loads):
        sys.exit("latch: no load resistor VDD-Q and VDD-QN found in the extracted netlist")
    for damage in (None, "halve-rl"):
        out = []
        for line in logical_lines(a.pex):
            t = line.split()
            if t and t[0][0] in "XxCc" and not line.startswith("*"):
                name = t[0].replace("$", "d")
                rest = [clean(x) for x in t[1:]]
                if damage and t[0][0] in "Xx" and any(t[0] == d["name"] for d in loads) and "Q" in t[1:3]:
                    rest = [x for x in rest if not x.lower().startswith("m=")] + ["m=2"]  # two in parallel: R / 2
                line = " ".join([name] + rest)
            out.append(line)
        fn = os.path.join(a.out, "dut.sp" if damage is None else "dut_halve-rl.sp")
        with open(fn, "w") as f:
            f.write(f"* {a.cell}: {a.pex}, sanitised by bench/latch/latch.py prep"
                    f"{' (DAMAGED: load resistor on Q halved)' if damage else ''}\n")
            f.write("\n".join(out) + "\n")
    info = {"cell": a.cell, "ports": ports, "hbts": hbts,
            "caps": [(n, clean(x), clean(y), c) for n, x, y, c in caps],
            "loads": [d["name"] for d in loads]}
    json.dump(info, open(os.path.join(a.out, "netlist.json"), "w"), indent=1)
    print(f"latch prep: {len(hbts)} HBTs, {len(caps)} capacitors, ports {' '.join(ports)}, "
          f"load resistors {', '.join(info['loads'])}")


# ---------------------------------------------------------------- stated swing
LEVELS_CSV = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "ft", "results", "levels.csv")


def stated_swing(dk):
    """The swing the datasheet states for the deck's corner. typ: the design value (I_tail x R_L from make size).
    Other corners: the guaranteed minimum, the swing that switches the next HBT pair to 98 % at that corner
    (hbt_switch_swing, measured by make ft): the tail follows the supply-referenced bias, so the design value is
    a typical figure, not a worst-case one."""
    if dk.corner == "typ":
        return float(dk.row["swing_v"])
    for row in csv.DictReader(open(LEVELS_CSV)):
        if row["name"] == "hbt_switch_swing" and row["corner"] == dk.corner:
            return float(row["value"])
    raise SystemExit(f"{LEVELS_CSV}: no hbt_switch_swing at corner {dk.corner}")


# ---------------------------------------------------------------- deck pieces
class Deck:
    def __init__(self, a, corner, dut_file):
        self.a = a
        self.corner = corner
        self.info = json.load(open(os.path.join(a.out, "netlist.json")))
        self.sizes, self.row = read_sizes(a.sizes, a.cell)
        self.budget = read_budget(a.budget)
        mos, hbt, res, temp, fac = CORNERS[corner]
        tol = self.budget.get("supply_tolerance", 0.1)
        self.vdd = self.budget["vdd"] * (1 - tol if fac < 1 else (1 + tol if fac > 1 else 1))
        self.dvh, self.dvm = self.budget["swing_hbt"], self.budget["swing_mos"]
        self.lines = [f"* {a.cell} bench, corner {corner}", f".lib cornerMOSlv.lib {mos}",
                      f".lib cornerHBT.lib {hbt}", f".lib cornerRES.lib {res}", f".temp {temp}",
                      f".include {os.path.abspath(dut_file)}", f"vdd vdd 0 {self.vdd:.4f}"]
        bname, bsub = bias_subckt(BIAS_CDL)
        self.lines += ["* tail bias VB: rg_bias_1's hand CDL"] + bsub + [f"Xbias vbn vdd 0 {bname}"]
        # clock followers of the DFF of the same drive (rg_latcht_2 -> rg_dff_2)
        drive = self.row.get("drive") or "1"
        self.ef = self.sizes[(f"rg_dff_{drive}", "clock followers (shared)")]
        self.bias_l = self.sizes[("rg_bias_1", "reference")]["tail_l_um"]
        self.instances = []
        self.n_fol = 0

    def follower(self, base, out):
        """Clock follower of the DFF of this drive: npn (Nx from sizes) + current source at VB (fingers of the
        bias reference, one device per finger as the extraction writes them)."""
        self.n_fol += 1
        ef = self.ef
        self.lines += [f"XQF{self.n_fol} vdd {base} {out} 0 npn13G2 Nx={int(ef['nx_ef'])}",
                       ] + [f"XMF{self.n_fol}_{k} {out} vbn 0 0 sg13_lv_nmos "
                            f"w={float(ef['efsrc_w_um']) / int(ef['efsrc_ng']):.3f}u l={float(self.bias_l):.3f}u ng=1"
                            for k in range(int(ef['efsrc_ng']))]

    def latch(self, name, conn, supply="vdd"):
        """One extracted instance; conn maps D DN CK CKN Q QN; VB -> vbn, VDD -> supply, VSS/sub! -> 0."""
        nodes = []
        for p in self.info["ports"]:
            u = p.upper()
            if u in conn:
                nodes.append(conn[u])
            elif u == "VB":
                nodes.append("vbn")
            elif u == "VDD":
                nodes.append(supply)
            else:  # VSS, sub!, SUB: the substrate is tied to VSS
                nodes.append("0")
        self.lines.append(f"X{name} {' '.join(nodes)} {self.a.cell}")
        self.instances.append(name)

    def static_clock(self):
        """Static transparent clock (CK high) for the driver and the load instances."""
        self.lines += [f"vsck_h sckh_in 0 {self.vdd:.4f}", f"vsck_l sckl_in 0 {self.vdd - self.dvm:.4f}"]
        self.follower("sckh_in", "sck")
        self.follower("sckl_in", "sckn")

    def loads(self, q, qn, k, tag):
        for i in range(k):
            self.latch(f"L{tag}{i}", {"D": q, "DN": qn, "CK": "sck", "CKN": "sckn",
                                      "Q": f"l{tag}{i}q", "QN": f"l{tag}{i}qn"})

    def vce_vectors(self):
        """(instance, hbt, c-vector, e-vector) for every HBT of every extracted instance."""
        ports = self.info["ports"]
        out = []
        for inst in self.instances:
            line = next(x for x in self.lines if x.startswith(f"X{inst} "))
            nodes = line.split()[1:-1]
            pmap = dict(zip(ports, nodes))

            def vec(n):
                if n in pmap:
                    return None if pmap[n] == "0" else f"v({pmap[n]})"
                return f"v(x{inst.lower()}.{n.lower()})"
            for h in self.info["hbts"]:
                out.append((inst, h["name"], vec(h["c"]), vec(h["e"])))
        return out


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in points) + ")"


def diff_source(name, pos, neg, hi, lo, times_vals, edge, v0):
    """Two complementary PWL sources: value 1 puts pos at hi, neg at lo."""
    pp, pn = [(0.0, hi if v0 else lo)], [(0.0, lo if v0 else hi)]
    cur = v0
    for t, v in times_vals:
        if v == cur:
            continue
        pp += [(t, hi if cur else lo), (t + edge, hi if v else lo)]
        pn += [(t, lo if cur else hi), (t + edge, lo if v else hi)]
        cur = v
    return [f"v{name}p {pos} 0 {pwl(pp)}", f"v{name}n {neg} 0 {pwl(pn)}"]


def pattern():
    """Random (a, b) per slot: a = D from T/4 (transparent), b = D from 3T/4 (hold, must not pass)."""
    rng = random.Random(SEED)
    slots = [(0, 1), (1, 0), (1, 1), (0, 0)]  # every combination early
    slots += [(rng.randint(0, 1), rng.randint(0, 1)) for _ in range(N_SLOTS - len(slots))]
    events = []  # (time, D value) at the driver input
    for s, (x, y) in enumerate(slots):
        events += [(s * BIT_T + BIT_T / 4, x), (s * BIT_T + 3 * BIT_T / 4, y)]
    clock = []
    for s in range(len(slots)):
        clock += [(s * BIT_T, 1), (s * BIT_T + BIT_T / 2, 0)]
    samples = []  # (time, expected Q): end of transparent phase, end of hold phase
    for s, (x, y) in enumerate(slots):
        samples += [(s * BIT_T + BIT_T / 2 - BIT_T / 16, x), ((s + 1) * BIT_T - BIT_T / 16, x)]
    return slots, events, clock, samples


def run_ngspice(d, deck, spiceinit, timeout=1200):
    os.makedirs(d, exist_ok=True)
    shutil.copy(spiceinit, os.path.join(d, ".spiceinit"))
    with open(os.path.join(d, "deck.cir"), "w") as f:
        f.write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=d, env=env, capture_output=True, text=True,
                       timeout=timeout)
    with open(os.path.join(d, "ngspice.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    bad = [ln for ln in (p.stdout + p.stderr).splitlines() if re.match(r"^\s*(error|fatal)", ln, re.I)]
    if p.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {d}: {(bad or ['exit %d' % p.returncode])[0]}")
    return p.stdout


def read_wrdata(path, names):
    cols = {n: [] for n in ["time"] + names}
    with open(path) as f:
        header = f.readline()
        for line in f:
            v = line.split()
            if len(v) < len(names) + 1:
                continue
            cols["time"].append(float(v[0]))
            for i, n in enumerate(names):
                cols[n].append(float(v[i + 1]))
    return cols


def interp(t, y, x):
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[lo]
    return y[lo] + (y[hi] - y[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def crossings(t, y, level=0.0, t0=0.0, t1=float("inf")):
    """(time, direction) where y crosses level, linear interpolation."""
    out = []
    for i in range(1, len(t)):
        if t[i] < t0 or t[i - 1] > t1:
            continue
        a, b = y[i - 1] - level, y[i] - level
        if a < 0 <= b or a >= 0 > b:
            tc = t[i - 1] + (t[i] - t[i - 1]) * (-a / (b - a)) if b != a else t[i]
            out.append((tc, 1 if b > a else -1))
    return out


def save_and_write(deck, vectors, fname, tran):
    # one thread per ngspice (its default is several; several processes on 2 cores then crawl)
    lines = deck.lines + [".options method=gear reltol=1e-4", ".control", "set noaskquit", "set num_threads=1",
                          "set wr_singlescale", "set wr_vecnames", "option numdgt=7", tran,
                          f"wrdata {fname} " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- char: bit pattern at fanout k
def char_deck(a, corner, fanout, dut_file):
    dk = Deck(a, corner, dut_file)
    slots, events, clock, samples = pattern()
    # data into the driver at the HBT level, clock into the followers at the MOS swing
    dk.lines += diff_source("din", "din", "dinn", dk.vdd, dk.vdd - dk.dvh, events, SRC_EDGE, 0)
    dk.lines += diff_source("ckin", "ckin", "ckinn", dk.vdd, dk.vdd - dk.dvm, clock[1:], SRC_EDGE, 1)
    dk.follower("ckin", "ck")
    dk.follower("ckinn", "ckn")
    dk.static_clock()
    dk.latch("DRV", {"D": "din", "DN": "dinn", "CK": "sck", "CKN": "sckn", "Q": "d", "QN": "dn"})
    dk.lines.append("vdut vdd vdd_dut 0")
    dk.latch("DUT", {"D": "d", "DN": "dn", "CK": "ck", "CKN": "ckn", "Q": "q", "QN": "qn"}, supply="vdd_dut")
    dk.loads("q", "qn", fanout, "q")
    return dk, slots, samples


def run_char(task):
    a, corner, fanout, dut_file, tag = task
    dk, slots, samples = char_deck(a, corner, fanout, dut_file)
    vce = dk.vce_vectors()
    vecs = ["v(d)", "v(dn)", "v(ck)", "v(ckn)", "v(q)", "v(qn)", "i(vdut)"]
    extra = sorted({v for _, _, c, e in vce for v in (c, e) if v and v not in vecs})
    d = os.path.join(a.out, corner, f"char_{tag}")
    tstop = len(slots) * BIT_T
    run_ngspice(d, save_and_write(dk, vecs + extra, "out.dat", f"tran 1p {tstop:.4e} 0 2p"), a.spiceinit)
    w = read_wrdata(os.path.join(d, "out.dat"), vecs + extra)
    res = analyse_char(a, dk, w, slots, samples, vce)
    res.update(corner=corner, fanout=fanout, vdd=dk.vdd, damage=tag)
    json.dump(res, open(os.path.join(d, "result.json"), "w"), indent=1)
    return res


def analyse_char(a, dk, w, slots, samples, vce):
    t = w["time"]
    q = [x - y for x, y in zip(w["v(q)"], w["v(qn)"])]
    dd = [x - y for x, y in zip(w["v(d)"], w["v(dn)"])]
    ck = [x - y for x, y in zip(w["v(ck)"], w["v(ckn)"])]
    stated = stated_swing(dk)
    # settled levels at the sample points
    bits, s_q1, s_q0, s_qn1, s_qn0, dq = [], [], [], [], [], []
    for ts, exp in samples:
        vq, vqn = interp(t, w["v(q)"], ts), interp(t, w["v(qn)"], ts)
        vd = vq - vqn
        dq.append(vd)
        bits.append("1" if vd > 0.25 * stated else ("0" if vd < -0.25 * stated else "x"))
        # levels grouped by the state the output is in (not by the expected bit: a wrong bit is the bit check's)
        (s_q1 if vd > 0 else s_q0).append(vq)
        (s_qn0 if vd > 0 else s_qn1).append(vqn)
    mean = lambda v: sum(v) / len(v)  # noqa: E731
    sw_q = mean(s_q1) - mean(s_q0)
    sw_qn = mean(s_qn1) - mean(s_qn0)
    if not (s_q1 and s_q0):
        s_q1, s_q0, s_qn1, s_qn0 = s_q1 or [0.0], s_q0 or [0.0], s_qn1 or [0.0], s_qn0 or [0.0]
    hi = mean([x for x in dq if x > 0] or [0.0])
    lo = mean([x for x in dq if x <= 0] or [0.0])
    # delays: 50 % crossing of the differential signals
    qx = crossings(t, q, 0.0)
    dpq, dpq_r, dpq_f, ckq, ckq_r, ckq_f, rise, fall = [], [], [], [], [], [], [], []
    for s, (x, y) in enumerate(slots):
        prev = slots[s - 1][1] if s else 0
        t0 = s * BIT_T
        # CK->Q: the rising clock edge makes the latch transparent with D = previous hold value
        if s and prev != slots[s - 1][0]:
            cx = [c for c in crossings(t, ck, 0.0, t0 - BIT_T / 8, t0 + BIT_T / 8) if c[1] > 0]
            qq = [c for c in qx if c[0] > (cx[0][0] if cx else t0) and c[0] < t0 + BIT_T / 4]
            if cx and qq:
                dl = qq[0][0] - cx[0][0]
                ckq.append(dl)
                (ckq_r if qq[0][1] > 0 else ckq_f).append(dl)
        # D->Q: D changes at T/4 while transparent
        before = prev if s else 0
        if x != before:
            dx = crossings(t, dd, 0.0, t0 + BIT_T / 4, t0 + BIT_T / 2)
            qq = [c for c in qx if dx and dx[0][0] < c[0] < t0 + BIT_T / 2]
            if dx and qq:
                dl = qq[0][0] - dx[0][0]
                dpq.append(dl)
                (dpq_r if qq[0][1] > 0 else dpq_f).append(dl)
    # rise / fall time, 10 %-90 % of the differential output between its settled levels
    for (tc, direc) in qx:
        l10, l90 = lo + 0.1 * (hi - lo), lo + 0.9 * (hi - lo)
        a_, b_ = (l10, l90) if direc > 0 else (l90, l10)
        ta = [c[0] for c in crossings(t, q, a_, tc - BIT_T / 4, tc) if c[1] == direc]
        tb = [c[0] for c in crossings(t, q, b_, tc, tc + BIT_T / 4) if c[1] == direc]
        if ta and tb:
            (rise if direc > 0 else fall).append(tb[0] - ta[-1])
    i_dut = w["i(vdut)"]  # current into the cell's VDD pin (vdut: vdd -> vdd_dut)
    # largest Vce of every HBT over the whole transient
    vmax = {}
    for inst, h, c, e in vce:
        vc = w[c] if c else [0.0] * len(t)
        ve = w[e] if e else [0.0] * len(t)
        vmax[f"{inst}.{h}"] = max(x - y for x, y in zip(vc, ve))
    return {
        "stated_swing": stated, "swing_q": sw_q, "swing_qn": sw_qn, "swing_diff_pp": hi - lo,
        "i_supply_ma": mean(i_dut) * 1e3, "i_supply_max_ma": max(i_dut) * 1e3,
        "d_q_ps": mean(dpq) * 1e12 if dpq else None, "d_q_rise_ps": mean(dpq_r) * 1e12 if dpq_r else None,
        "d_q_fall_ps": mean(dpq_f) * 1e12 if dpq_f else None, "n_d_q": len(dpq),
        "ck_q_ps": mean(ckq) * 1e12 if ckq else None, "ck_q_rise_ps": mean(ckq_r) * 1e12 if ckq_r else None,
        "ck_q_fall_ps": mean(ckq_f) * 1e12 if ckq_f else None, "n_ck_q": len(ckq),
        "rise_ps": mean(rise) * 1e12 if rise else None, "fall_ps": mean(fall) * 1e12 if fall else None,
        "vce_max": vmax, "samples": [[ts, e] for ts, e in samples], "bits": "".join(bits),
        "expected": "".join(str(e) for _, e in samples), "bit_t": BIT_T, "slots": slots,
    }


def char_checks(res, label):
    msgs = []
    st = res["stated_swing"]
    for k in ("swing_q", "swing_qn"):
        if res[k] < st:
            msgs.append(f"FAIL swing {label}: {k[6:].upper()} single-ended swing {res[k] * 1e3:.1f} mV below the "
                        f"stated {st * 1e3:.0f} mV")
    if res["swing_diff_pp"] < 2 * st:
        msgs.append(f"FAIL swing {label}: differential swing {res['swing_diff_pp'] * 1e3:.1f} mV pp below the "
                    f"stated {2 * st * 1e3:.0f} mV pp")
    for dev, v in sorted(res["vce_max"].items()):
        if v >= BVCEO_MODEL:
            msgs.append(f"FAIL vce {label}: {dev} Vce max {v:.3f} V >= BVceo {BVCEO_MODEL} V (model vce_max)")
    if "x" in res["bits"]:
        msgs.append(f"FAIL bits {label}: output not switched at {res['bits'].count('x')} sample(s)")
    for k in ("d_q_ps", "ck_q_ps", "rise_ps", "fall_ps"):
        if res[k] is None:
            msgs.append(f"FAIL {label}: no {k[:-3]} event measured")
    return msgs


def cmd_char(a):
    os.makedirs(a.out, exist_ok=True)
    dut = os.path.join(a.out, "dut.sp" if a.damage is None else f"dut_{a.damage}.sp")
    tag = a.damage or ""
    tasks = [(a, c, k, dut, f"fo{k}" + (f"_{tag}" if tag else "")) for c in a.corners for k in a.fanouts]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        results = list(ex.map(run_char, tasks))
    msgs = []
    for r in results:
        label = f"{r['corner']} FO{r['fanout']}"
        worst = max(r["vce_max"].items(), key=lambda kv: kv[1])
        print(f"char {label}: I {r['i_supply_ma']:.3f} mA, swing Q/QN {r['swing_q'] * 1e3:.1f}/"
              f"{r['swing_qn'] * 1e3:.1f} mV (stated {r['stated_swing'] * 1e3:.0f}), diff {r['swing_diff_pp'] * 1e3:.1f}"
              f" mV pp, D->Q {fmt(r['d_q_ps'])} ps, CK->Q {fmt(r['ck_q_ps'])} ps, rise/fall {fmt(r['rise_ps'])}/"
              f"{fmt(r['fall_ps'])} ps, Vce max {worst[1]:.3f} V ({worst[0]}), bits {r['bits']}")
        msgs += char_checks(r, label)
    for m in msgs:
        print(m)
    return 3 if msgs else 0


def fmt(v, d=1):
    return "-" if v is None else f"{v:.{d}f}"


# ---------------------------------------------------------------- toggle: divide-by-2
TOGGLE_WARM = 6
TOGGLE_MEAS = 12


def toggle_deck(a, corner, fclk, fanout, dut_file):
    dk = Deck(a, corner, dut_file)
    T = 1.0 / fclk
    edge = min(SRC_EDGE, T / 4)
    n = TOGGLE_WARM + TOGGLE_MEAS
    clock = []
    for i in range(n + 1):
        clock += [(i * T + T / 2 - edge / 2, 1), ((i + 1) * T - edge / 2, 0)]
    dk.lines += diff_source("ckin", "ckin", "ckinn", dk.vdd, dk.vdd - dk.dvm, clock, edge, 0)
    dk.follower("ckin", "ck")
    dk.follower("ckinn", "ckn")
    if fanout > 1:
        dk.static_clock()
    # master transparent while CK high, slave while CKN high; master D = slave QN: divide by 2
    dk.latch("M", {"D": "sqn", "DN": "sq", "CK": "ck", "CKN": "ckn", "Q": "mq", "QN": "mqn"})
    dk.latch("S", {"D": "mq", "DN": "mqn", "CK": "ckn", "CKN": "ck", "Q": "sq", "QN": "sqn"})
    dk.loads("mq", "mqn", fanout - 1, "m")
    dk.loads("sq", "sqn", fanout - 1, "s")
    dk.lines.append(f".nodeset v(mq)={dk.vdd:.3f} v(mqn)={dk.vdd - dk.dvh:.3f}")
    # The operating point can still land on the divider's balanced (metastable) solution, which a noiseless
    # transient never leaves: a short current pulse on mq during the warm-up breaks the symmetry.
    dk.lines.append(f"ikick mq 0 PULSE(0 {0.25 * float(dk.row['i_tail_ma']) * 1e-3:.4e} {T / 4:.4e} 5e-12 5e-12 {T / 4:.4e} 1)")
    return dk, T, n


def run_toggle(task):
    a, corner, fghz, fanout, dut_file = task
    dk, T, n = toggle_deck(a, corner, fghz * 1e9, fanout, dut_file)
    vce = dk.vce_vectors()
    vecs = ["v(ck)", "v(ckn)", "v(sq)", "v(sqn)", "v(mq)", "v(mqn)"]
    extra = sorted({v for _, _, c, e in vce for v in (c, e) if v and v not in vecs})
    d = os.path.join(a.out, corner, f"toggle_fo{fanout}", f"f{fghz:g}")
    tstop = (n + 0.5) * T
    step = T / 150
    run_ngspice(d, save_and_write(dk, vecs + extra, "out.dat", f"tran {step:.3e} {tstop:.4e} 0 {step:.3e}"),
                a.spiceinit)
    w = read_wrdata(os.path.join(d, "out.dat"), vecs + extra)
    t = w["time"]
    y = [x - z for x, z in zip(w["v(sq)"], w["v(sqn)"])]
    stated = stated_swing(dk)
    t0 = TOGGLE_WARM * T
    t1 = t0 + TOGGLE_MEAS * T  # exactly TOGGLE_MEAS periods: a divide-by-2 output makes one transition in each
    cx = crossings(t, y, 0.0, t0, t1)
    ok, why = True, []
    if len(cx) != TOGGLE_MEAS:
        ok = False
        why.append(f"{len(cx)} output transitions in {TOGGLE_MEAS} clock periods")
    if any(cx[i][1] == cx[i + 1][1] for i in range(len(cx) - 1)):
        ok = False
        why.append("transitions not alternating")
    # bits: sample once per clock period, half a period after the median crossing phase; must alternate
    bits = ""
    peaks = []
    if cx:
        ph = sorted((c[0] - t0) % T for c in cx)[len(cx) // 2]
        for i in range(TOGGLE_MEAS - 1):
            ts = t0 + i * T + ph + T / 2
            v = interp(t, y, ts)
            bits += "1" if v > 0 else "0"
        if any(bits[i] == bits[i + 1] for i in range(len(bits) - 1)):
            ok = False
            why.append(f"bits {bits} do not alternate")
        for i in range(len(cx) - 1):
            seg = [abs(v) for tt, v in zip(t, y) if cx[i][0] <= tt <= cx[i + 1][0]]
            peaks.append(max(seg) if seg else 0.0)
    if not peaks or min(peaks) < 0.9 * stated:
        ok = False
        why.append(f"output reaches {min(peaks) * 1e3 if peaks else 0:.0f} mV < 90 % of {stated * 1e3:.0f} mV")
    vmax = {}
    for inst, h, c, e in vce:
        vc = w[c] if c else [0.0] * len(t)
        ve = w[e] if e else [0.0] * len(t)
        vmax[f"{inst}.{h}"] = max(x - z for x, z in zip(vc, ve))
    r = {"f_ghz": fghz, "pass": ok, "why": why, "bits": bits, "min_peak": min(peaks) if peaks else 0.0,
         "vce_max": vmax}
    json.dump(r, open(os.path.join(d, "result.json"), "w"), indent=1)
    return r


TOGGLE_GRID = [2, 5, 10, 20, 30, 40, 50, 60, 80]


def sweep(a, corner, fanout, dut):
    """Coarse grid in parallel, then bisection on whole GHz between the last pass and the first fail."""
    done = {}

    def batch(fs):
        fs = [f for f in fs if f not in done]
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
            for r in ex.map(run_toggle, [(a, corner, f, fanout, dut) for f in fs]):
                done[r["f_ghz"]] = r

    # grid upwards, --jobs rates at a time; stop at the first batch that holds a failing rate
    for i in range(0, len(TOGGLE_GRID), max(1, a.jobs)):
        fs = TOGGLE_GRID[i:i + max(1, a.jobs)]
        batch(fs)
        if any(not done[f]["pass"] for f in fs):
            break

    def bounds():
        fs = sorted(done)
        lo = None
        for f in fs:
            if done[f]["pass"]:
                lo = f
            else:
                break
        hi = next((f for f in fs if lo is not None and f > lo and not done[f]["pass"]), None)
        return lo, hi
    lo, hi = bounds()
    while lo is not None and hi is not None and hi - lo > 1:
        step = (hi - lo) / 3
        cands = sorted({int(round(lo + step)), int(round(lo + 2 * step))} - {lo, hi})
        if not cands:
            break
        batch(cands)
        lo, hi = bounds()
    return lo, hi, done


def cmd_toggle(a):
    dut = os.path.join(a.out, "dut.sp")
    out = {}
    msgs = []
    for c in a.corners:
        for k in a.fanouts:
            lo, hi, done = sweep(a, c, k, dut)
            label = f"{c} FO{k}"
            vmax = {}
            for r in done.values():
                for dev, v in r["vce_max"].items():
                    vmax[dev] = max(vmax.get(dev, -9), v)
            out[f"{c}_fo{k}"] = {"corner": c, "fanout": k, "f_max_ghz": lo, "f_fail_ghz": hi,
                                 "runs": {str(f): {x: done[f][x] for x in ("pass", "why", "bits", "min_peak")}
                                          for f in sorted(done)},
                                 "vce_max": vmax}
            print(f"toggle {label}: highest passing clock {lo} GHz (first failing {hi} GHz); "
                  + ", ".join(f"{f:g}:{'ok' if done[f]['pass'] else 'no'}" for f in sorted(done)))
            if lo is None:
                msgs.append(f"FAIL toggle {label}: no clock rate passes")
            for dev, v in vmax.items():
                if v >= BVCEO_MODEL:
                    msgs.append(f"FAIL vce {label} (divider): {dev} Vce max {v:.3f} V >= BVceo {BVCEO_MODEL} V")
    os.makedirs(a.out, exist_ok=True)
    json.dump(out, open(os.path.join(a.out, "toggle.json"), "w"), indent=1)
    for m in msgs:
        print(m)
    return 3 if msgs else 0


# ---------------------------------------------------------------- OCTC, eq. (7)
def octc_deck(a, corner, mode):
    """mode 'hbt': clock fully on, data balanced; 'mos': clock balanced, data fully switched."""
    dk = Deck(a, corner, os.path.join(a.out, "dut.sp"))
    ckh, ckl = (dk.vdd, dk.vdd - dk.dvm) if mode == "hbt" else (dk.vdd - dk.dvm / 2,) * 2
    dh, dl = (dk.vdd - dk.dvh / 2,) * 2 if mode == "hbt" else (dk.vdd, dk.vdd - dk.dvh)
    dk.lines += [f"vckin ckin 0 {ckh:.4f}", f"vckinn ckinn 0 {ckl:.4f}", f"vd d 0 {dh:.4f}", f"vdn dn 0 {dl:.4f}"]
    dk.follower("ckin", "ck")
    dk.follower("ckinn", "ckn")
    dk.latch("DUT", {"D": "d", "DN": "dn", "CK": "ck", "CKN": "ckn", "Q": "q", "QN": "qn"})
    return dk


def run_octc_op(task):
    a, corner, mode = task
    dk = octc_deck(a, corner, mode)
    d = os.path.join(a.out, corner, f"octc_{mode}")
    lines = dk.lines + [".control", "set noaskquit", "set num_threads=1", "op", "print all", "show all", ".endc", ".end"]
    out = run_ngspice(d, "\n".join(lines) + "\n", a.spiceinit)
    return corner, mode, parse_show(out), dk


def parse_show(text):
    """Node voltages ('name = value') and device tables of 'show all' -> {device: {param: value}}."""
    volts, devs, cur = {}, {}, None
    for line in text.splitlines():
        m = re.match(r"^(\S+) = (\S+)$", line.strip())
        if m:
            try:
                volts[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
            continue
        t = line.split()
        if len(t) >= 2 and t[0] == "device":
            cur = t[1:]
            for n in cur:
                devs.setdefault(n, {})
            continue
        if cur and len(t) == len(cur) + 1:
            for n, v in zip(cur, t[1:]):
                try:
                    devs[n][t[0]] = float(v)
                except ValueError:
                    pass
    return {"v": volts, "dev": devs}


def cmd_octc(a):
    info = json.load(open(os.path.join(a.out, "netlist.json")))
    tasks = [(a, c, m) for c in a.corners for m in ("hbt", "mos")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        ops = list(ex.map(run_octc_op, tasks))
    _, devs_pex, caps = parse_netlist(a.pex, a.cell)
    clock_mos = [d["name"] for d in devs_pex if d["model"].startswith("sg13_lv_nmos") and d["nodes"][1] == "CK"]
    clockn_mos = [d["name"] for d in devs_pex if d["model"].startswith("sg13_lv_nmos") and d["nodes"][1] == "CKN"]
    data_hbt = [h["name"] for h in info["hbts"] if h["b"] == "D"]
    if not clock_mos or not data_hbt:
        sys.exit("octc: clock nMOS (gate CK) or data HBT (base D) not found")
    # wiring capacitance on the output node Q: every extracted capacitor at Q; Q-QN counted twice (both ends swing)
    cint = sum(c * (2 if {x, y} == {"Q", "QN"} else 1) for _, x, y, c in caps if "Q" in (x, y))
    fanouts = sorted(set(a.fanouts))
    res = {}
    for c in a.corners:
        hb = next(o for o in ops if o[0] == c and o[1] == "hbt")
        mo = next(o for o in ops if o[0] == c and o[1] == "mos")
        q = find_dev(hb[2]["dev"], "q.xdut.", data_hbt[0])
        gm_h = q["gm"]
        cbe = q.get("cbe", 0) + q.get("cbex", 0)
        cbc = q.get("cbc", 0) + q.get("cbcx", 0)
        ccs = q.get("cbcp", 0)
        rb = 1 / q["gx"] if q.get("gx") else 0.0
        gm_m = cgs = cgd = cdb = 0.0
        ginv = 0.0
        for name in clock_mos:
            m = find_dev(mo[2]["dev"], "n.xdut.", name)
            gm_m += m["gm"]
            cgs += m.get("cgs", 0) + m.get("cgsol", 0)
            cgd += m.get("cgd", 0) + m.get("cgdol", 0)
            cdb += m.get("cjd", 0)
            if m.get("rg"):
                ginv += 1 / m["rg"]
        rg = 1 / ginv if ginv else 0.0
        vq = hb[2]["v"]
        vm = mo[2]["v"]
        dv = abs(vm["q"] - vm["qn"])
        # I_tail = sum of the clock-pair drain currents (both sides) in the clock-on op
        itail = sum(abs(find_dev(hb[2]["dev"], "n.xdut.", n).get("ids", 0)) for n in clock_mos + clockn_mos)
        rl = dv / itail if itail else float("nan")
        peak = 1.0  # no shunt-peaking inductors in this cell: eq. (7)'s 1.6 becomes 1
        t_in = rg * dv / (rl * itail) * (cgs + (1 + gm_m / gm_h) * cgd)
        t_mid = (2 * cbe + cdb + cgd) / gm_h
        t_out = dv / itail * (2 * cbc + 2 * ccs + cbe + (1 + gm_h * rl) * cbc + cint) / peak
        taus = {}
        for k in fanouts:
            t_fo = k * (dv / itail + rb / k) * (cbe + (1 + gm_h * rl) * cbc) / peak
            taus[str(k)] = (t_in + t_mid + t_out + t_fo) * 1e12
        res[c] = {"gm_hbt_ms": gm_h * 1e3, "cbe_ff": cbe * 1e15, "cbc_ff": cbc * 1e15, "ccs_ff": ccs * 1e15,
                  "rb_ohm": rb, "gm_mos_ms": gm_m * 1e3, "cgs_ff": cgs * 1e15, "cgd_ff": cgd * 1e15,
                  "cdb_ff": cdb * 1e15, "rg_ohm": rg, "cint_ff": cint * 1e15, "dv_v": dv, "itail_ma": itail * 1e3,
                  "rl_ohm": rl, "tau_in_ps": t_in * 1e12, "tau_mid_ps": t_mid * 1e12, "tau_out_ps": t_out * 1e12,
                  "tau_ps": taus, "devices": {"hbt": data_hbt[0], "mos": clock_mos}}
        print(f"octc {c}: gm_HBT {gm_h * 1e3:.1f} mS, Cbe {cbe * 1e15:.2f} fF, Cbc {cbc * 1e15:.2f} fF, "
              f"Ccs {ccs * 1e15:.2f} fF, Rb {rb:.1f} ohm; gm_MOS {gm_m * 1e3:.2f} mS, Cgs {cgs * 1e15:.2f} fF, "
              f"Cgd {cgd * 1e15:.2f} fF, Cdb {cdb * 1e15:.2f} fF, Rg {rg:.1f} ohm; C_INT {cint * 1e15:.2f} fF; "
              f"dV {dv * 1e3:.0f} mV, I_tail {itail * 1e3:.3f} mA; tau "
              + ", ".join(f"FO{k} {v:.2f} ps" for k, v in taus.items()))
    json.dump(res, open(os.path.join(a.out, "octc.json"), "w"), indent=1)
    return 0


def find_dev(devs, prefix, name):
    """Device of the flattened DUT: ngspice names it <letter>.xdut.<instance>.<inner>."""
    inst = name.lower().replace("$", "d")
    for k, v in devs.items():
        if k.startswith(f"{prefix}x{inst}." if not inst.startswith("x") else f"{prefix}{inst}."):
            return v
    raise KeyError(f"{prefix}{inst} not in the op output ({len(devs)} devices)")


# ---------------------------------------------------------------- main
def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cmd", choices=["prep", "char", "toggle", "octc"])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--pex", required=True)
    ap.add_argument("--sizes", required=True)
    ap.add_argument("--budget", required=True)
    ap.add_argument("--spiceinit", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--corners", nargs="*", default=list(CORNERS))
    ap.add_argument("--fanouts", nargs="*", type=int, default=[1, 4])
    ap.add_argument("--damage", choices=["halve-rl"], default=None)
    a = ap.parse_args()
    if a.cmd == "prep":
        prep(a)
        return 0
    return {"char": cmd_char, "toggle": cmd_toggle, "octc": cmd_octc}[a.cmd](a)


if __name__ == "__main__":
    sys.exit(main())
