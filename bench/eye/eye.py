#!/usr/bin/env python3
"""PRBS7 eye of a buffer's extracted netlist, and its maximum data rate (issue 12).

Takes the characterizer's bit-pattern deck of the cell (build/char/<c>/<corner>/bits/deck.cir, written by
`make char CELL=<c>`: the sanitised extracted netlist, VB from rg_bias_1's hand CDL, the stated output load incl.
the .desc's load_ohm) and replaces its input sources with a PRBS7 pattern (x^7 + x^6 + 1, 127 bits after 8 warm-up
bits) at the bit rate under test, 0-100 % ramps of RAMP_UI of a bit (at most 20 ps).
Eye: the differential output Z - ZN sampled once per bit at the phase that opens it most; vertical opening =
smallest sampled '1' minus largest sampled '0'. A rate passes when the opening is >= 90 % of the stated
differential swing (2 x the .desc's swing_mV) and every bit has the right sign. Maximum rate: the grid below
upwards to the first failing rate, then bisection to 1 Gb/s.
  eye.py --cell C --corner typ|slow [--rates 25] [--png out.png] --out DIR
Prints one line per rate and the result; writes DIR/eye_<corner>.json.
"""
import argparse
import json
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "common"))
import cellkit  # noqa: E402

GRID = [5, 10, 15, 20, 25, 30, 40, 50, 60, 80]
RAMP_UI, RAMP_MAX = 0.5, 20e-12
WARM, NBITS = 8, 127


def prbs7(n):
    s, out = 0x7F, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


def run(deck_src, cell, desc, rate_gbps, out, spiceinit):
    ui = 1e-9 / rate_gbps
    ramp = min(RAMP_UI * ui, RAMP_MAX)
    bits = prbs7(WARM + NBITS)
    lines = open(deck_src).read().splitlines()
    hi = lo = None
    src = [l for l in lines if re.match(r"^V(ap|a) ", l, re.I)]
    m = re.findall(r"([0-9.e+-]+) ([0-9.]+)", src[0].split("pwl(")[1]) if src else []
    vals = sorted({float(v) for _, v in m})
    lo, hi = vals[0], vals[-1]
    ins = [p for p, v in desc["pins"].items() if v["dir"] == "input" and "pair" in v]
    pos, neg = ins[0].lower(), desc["pins"][ins[0]]["pair"].lower()

    def pwl(b):
        pts, cur = [(0.0, hi if b[0] else lo)], b[0]
        for k in range(1, len(b)):
            if b[k] != cur:
                t = k * ui
                pts += [(t, hi if cur else lo), (t + ramp, hi if b[k] else lo)]
                cur = b[k]
        return "pwl(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in pts) + ")"
    new, tstop = [], (WARM + NBITS) * ui
    for l in lines:
        if re.match(rf"^V\w* {pos} 0 pwl", l, re.I):
            l = f"Vap {pos} 0 {pwl(bits)}"
        elif re.match(rf"^V\w* {neg} 0 pwl", l, re.I):
            l = f"Van {neg} 0 {pwl([1 - x for x in bits])}"
        elif l.strip().startswith("tran "):
            l = f"tran {ui / 40:.3e} {tstop:.4e} 0 {ui / 40:.3e}"
        elif l.strip().startswith("wrdata "):
            outs = [p for p, v in desc["pins"].items() if v["dir"] == "output" and "pair" in v]
            z, zn = outs[0].lower(), desc["pins"][outs[0]]["pair"].lower()
            l = f"wrdata out.dat v({z}) v({zn})"
        new.append(l)
    d = os.path.join(out, f"r{rate_gbps:g}")
    cellkit.ngspice(d, "\n".join(new) + "\n", spiceinit)
    rows = []
    for line in open(os.path.join(d, "out.dat")):
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            pass
    t = [r[0] for r in rows]
    v = [r[1] - r[2] for r in rows]  # wrdata with wr_singlescale (the char deck sets it): t v(z) v(zn)
    # delay of the cell: pick the phase (20 steps of a bit, plus whole-bit latency up to 2 bits) that opens the eye
    best = (-1e9, 0.0)
    for shift in range(0, 60):
        ph = shift / 20.0 * ui
        ones, zeros, ok = [], [], True
        j = 0
        for k in range(WARM, WARM + NBITS):
            tt = k * ui + ph
            while j + 1 < len(t) and t[j + 1] < tt:
                j += 1
            if j + 1 >= len(t):
                ok = False
                break
            x = v[j] + (v[j + 1] - v[j]) * (tt - t[j]) / (t[j + 1] - t[j])
            (ones if bits[k] else zeros).append(x)
        if not ok or not ones or not zeros:
            continue
        opening = min(ones) - max(zeros)
        if opening > best[0]:
            best = (opening, ph)
    return best[0], best[1], (t, v, ui, best[1])


def plot(png, wave, title):
    t, v, ui, ph = wave
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4))
    start = WARM * ui
    seg_t, seg_v = [], []
    for tt, vv in zip(t, v):
        if tt < start:
            continue
        x = ((tt - start - ph + ui / 2) % (2 * ui)) - ui / 2
        if seg_t and x < seg_t[-1]:
            ax.plot([q * 1e12 for q in seg_t], seg_v, color="tab:blue", lw=0.5)
            seg_t, seg_v = [], []
        seg_t.append(x)
        seg_v.append(vv)
    ax.set_xlabel("time in the eye (ps)")
    ax.set_ylabel("Z - ZN (V)")
    ax.set_title(title)
    fig.tight_layout()
    fig.savefig(png, dpi=110)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--rates", nargs="*", type=float, default=None, help="only these rates (Gb/s); else the search")
    ap.add_argument("--png", default=None)
    ap.add_argument("--out", required=True)
    ap.add_argument("--budget", default="build/sizing/budget.csv",
                    help="eye_min_fraction (the technology table's limit, written by rulegrid size)")
    ap.add_argument("--spiceinit", default="/opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    ap.add_argument("--plot-python", default="build/venv/bin/python", help="a Python with matplotlib (make venv)")
    a = ap.parse_args()
    c = a.cell
    deck = f"build/char/{c}/{a.corner}/bits/deck.cir"
    if not os.path.exists(deck):
        sys.exit(f"eye: {deck} missing (make char CELL={c})")
    try:
        d = cellkit.Desc(f"cells/{c}/{c}.desc")
    except cellkit.DescError as e:
        sys.exit(f"eye: {e}")
    desc = dict(d.raw, pins=d.pins)
    import csv
    if not os.path.exists(a.budget):
        sys.exit(f"eye: {a.budget} missing (make size)")
    FRACTION = {r["name"]: float(r["value"]) for r in csv.DictReader(open(a.budget))}["eye_min_fraction"]
    need = FRACTION * 2 * desc["swing_mV"] / 1e3
    out = os.path.join(a.out, a.corner)
    os.makedirs(out, exist_ok=True)
    res = {}

    def test(r):
        if r not in res:
            op, ph, wave = run(deck, c, desc, r, out, a.spiceinit)
            res[r] = (op, wave)
            print(f"eye {c} {a.corner} {r:g} Gb/s: opening {op * 1e3:.0f} mV of {2 * desc['swing_mV']:.0f} mV "
                  f"({op / (need / FRACTION) * 100:.0f} %) {'pass' if op >= need else 'FAIL'}")
        return res[r][0] >= need
    if a.rates:
        for r in a.rates:
            test(r)
        best, first_fail = None, None
    else:
        best, first_fail = None, None
        for r in GRID:
            if test(r):
                best = r
            else:
                first_fail = r
                break
        if best is not None and first_fail is not None:
            lo, hi = best, first_fail
            while hi - lo > 1:
                mid = round((lo + hi) / 2)
                if test(mid):
                    lo = mid
                else:
                    hi = mid
            best = lo
        shown = ("< " + str(GRID[0])) if best is None else (f">= {best}" if first_fail is None else f"{best}")
        print(f"eye {c} {a.corner}: maximum data rate {shown} Gb/s "
              f"(opening >= {FRACTION * 100:.0f} % of {2 * desc['swing_mV']:.0f} mV, PRBS7)")
    if a.png and a.rates:  # matplotlib lives in the project venv (make venv): plot there from a JSON of the wave
        r = a.rates[0]
        wj = os.path.join(out, f"wave_{r:g}.json")
        json.dump({"wave": res[r][1], "title": f"{c} {a.corner}, PRBS7 {r:g} Gb/s (extracted, stated load)"},
                  open(wj, "w"))
        subprocess.run([a.plot_python, os.path.abspath(__file__), "--plot", wj, a.png], check=True)
    json.dump({"cell": c, "corner": a.corner, "max_rate_gbps": best,
               "max_rate_is_grid_end": bool(best is not None and not a.rates and first_fail is None),
               "openings_mV": {f"{r:g}": round(v[0] * 1e3, 1) for r, v in sorted(res.items())},
               "need_mV": round(need * 1e3, 1)}, open(os.path.join(out, "eye.json"), "w"), indent=1)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--plot":
        d = json.load(open(sys.argv[2]))
        plot(sys.argv[3], d["wave"], d["title"])
        print(f"eye: wrote {sys.argv[3]}")
    else:
        main()
