#!/usr/bin/env python3
"""Bias reference bench (issue 9): rg_bias_1's hand CDL with the kit's models.

Runs (each its own ngspice process, one thread, --jobs in parallel):
  dc_<corner>_<vdd>  operating point; a copy of the tails (fingers of the reference nMOS MR: same finger width
                     and L, 8 fingers) at several drain voltages: tail current per finger.
  start_<corner>     VDD ramp 0 -> VDD in 1 ns, then a 100 uA kick into VB: the tails' current after start-up
                     equals the DC one (no zero-current state), ripple after settling, VB output resistance
                     (the kick's voltage step / 100 uA); loads of 1 and `--many` tail copies of 16 fingers.
  zout_<corner>      AC output impedance of VB (1 A AC into VB) at 1 MHz ... 10 GHz, one tail copy as load.
Corners: typ (mos_tt, hbt_typ, res_typ, 27 C), slow (mos_ss, hbt_wcs, res_wcs, 85 C), fast (mos_ff, hbt_bcs,
res_bcs, 27 C); VDD x 0.9 / 1.0 / 1.1 at each (VDD from rulegrid size budget.csv).

Writes into --out: bias_tail.csv (corner,vdd_factor,vds_v,vb_v,i_finger_ua; rounded: reproducible),
bias_summary.csv (what `rulegrid size` reads), report.md.
--check: exit 1 if a start-up fails, rings, or the tail current over the nine corner x VDD points at the tail
drain voltages spreads more than +-tolerance around its midpoint (`--tolerance`, from the issue: 10 %).
--damage double-ra: the reference resistor RA twice as long (for the damaged-copy checks).
"""
import argparse
import concurrent.futures
import csv
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "common"))
import cellkit  # noqa: E402

CORNERS = {"typ": ("mos_tt", "hbt_typ", "res_typ", 27), "slow": ("mos_ss", "hbt_wcs", "res_wcs", 85),
           "fast": ("mos_ff", "hbt_bcs", "res_bcs", 27)}
VDD_FACTORS = (0.9, 1.0, 1.1)
VDS = tuple(round(0.4 + 0.1 * k, 1) for k in range(23))  # 0.4 .. 2.6 V (buffer tails sit near 2.1 V)
LOAD_FINGERS = 8          # DC load: one tail copy of this many fingers
KICK_UA = 100.0
FREQS = ("1e6", "1e7", "1e8", "1e9", "1e10")


class Fail(Exception):
    pass


def subckt(path, damage):
    """The bias cell's hand CDL (named like its file): (name, pins, ngspice subcircuit text from
    cellkit.cdl_as_spice, (finger width, length) of its reference nMOS MR). damage double-ra: RA twice as long."""
    def double_ra(dn, p):
        if dn == "RA":
            p["l"] = f"{2 * float(p['l'].rstrip('u'))}u"
    name = os.path.splitext(os.path.basename(path))[0]
    pins, devs, _ = cellkit.read_subckt(path, name)
    out = cellkit.cdl_as_spice(path, name, edit=double_ra if damage == "double-ra" else None)
    mr = next(((float(d["params"]["w"].rstrip("u")) / int(d["params"]["ng"]), float(d["params"]["l"].rstrip("u")))
               for d in devs if d["name"] == "MR"), None)
    if mr is None:
        raise Fail(f"{path}: no reference nMOS 'MR' (the tail copy the cells' tails are sized from)")
    return name, pins, "\n".join(out), mr


def header(corner, vdd):
    m, h, r, t = CORNERS[corner]
    return [f".lib cornerMOSlv.lib {m}", f".lib cornerHBT.lib {h}", f".lib cornerRES.lib {r}", f".temp {t}"]


def tail(name, d, nf, fw, l):
    return f"X{name} {d} vb 0 0 sg13_lv_nmos w={nf * fw:.3f}u l={l:.3f}u ng={nf}"


def run(task):
    name, deck, outdir, spiceinit = task
    d = os.path.join(outdir, "runs", name)
    p = cellkit.ngspice(d, deck, spiceinit)
    vals = {}
    for m in re.finditer(r"^(\S+)\s*=\s*(\S+)", p.stdout, re.M):
        try:
            vals[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    if p.returncode != 0 or re.search(r"^(error|fatal)", p.stdout + p.stderr, re.I | re.M):
        raise Fail(f"{d}/ngspice.log: ngspice failed")
    return name, vals


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--bias-cdl", required=True)
    ap.add_argument("--budget", required=True, help="build/sizing/budget.csv (vdd)")
    ap.add_argument("--spiceinit", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--many", type=int, default=64, help="tail copies (16 fingers each) in the large-load start-up")
    ap.add_argument("--tolerance", type=float, default=None, help="default: tail_tolerance of budget.csv")
    ap.add_argument("--vds-nominal", nargs="+", type=float, default=[0.9, 1.1, 1.3],
                    help="tail drain voltages at nominal VDD the spread check covers; a tail's drain follows VDD "
                         "(cell levels are referred to VDD), so at VDD x f it sits at Vds + (f - 1) VDD")
    ap.add_argument("--damage", choices=["double-ra"], default=None)
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args()
    try:
        bud = {r["name"]: float(r["value"]) for r in csv.DictReader(open(a.budget))}
        vdd0 = bud["vdd"]
        if a.tolerance is None:
            a.tolerance = bud["tail_tolerance"]
        name, pins, sub, (fw, l) = subckt(a.bias_cdl, a.damage)
        if [p.upper() for p in pins[:3]] != ["VB", "VDD", "VSS"]:
            raise Fail(f"{a.bias_cdl}: pins must be VB VDD VSS, got {' '.join(pins)}")
        tasks = []
        for c in CORNERS:
            for vf in VDD_FACTORS:
                L = [f"* rg_bias_1 dc {c} vdd x {vf}"] + header(c, vdd0 * vf) + [sub, f"vdd vdd 0 {vdd0 * vf:.4f}",
                                                                                f"Xb vb vdd 0 {name}"]
                for k, v in enumerate(VDS):
                    L += [f"vt{k} t{k} 0 {v}", tail(f"T{k}", f"t{k}", LOAD_FINGERS, fw, l)]
                L += [".control", "set num_threads=1", "op"] + [f"print i(vt{k})" for k in range(len(VDS))] + \
                     ["print v(vb)", "print i(vdd)", ".endc", ".end"]
                tasks.append((f"dc_{c}_{vf}", "\n".join(L) + "\n", a.out, a.spiceinit))
            for n_load in (1, a.many):
                L = [f"* rg_bias_1 start-up {c} load {n_load}"] + header(c, vdd0) + [
                    sub, f"vdd vdd 0 pwl(0 0 10n 0 11n {vdd0:.4f})", f"Xb vb vdd 0 {name}",
                    "vt t 0 1.0", tail("T", "t", 16 * n_load, fw, l),
                    f"iki 0 vb pwl(0 0 300n 0 300.1n {KICK_UA}u 400n {KICK_UA}u 400.1n 0)",
                    ".control", "set num_threads=1", "tran 0.05n 500n",
                    "meas tran iend find i(vt) at=299n", "meas tran ipp pp i(vt) from=200n to=299n",
                    "meas tran vbpre find v(vb) at=299n", "meas tran vbkick find v(vb) at=399n",
                    "meas tran ipp2 pp i(vt) from=450n to=500n",
                    ".endc", ".end"]
                tasks.append((f"start_{c}_{n_load}", "\n".join(L) + "\n", a.out, a.spiceinit))
            L = [f"* rg_bias_1 output impedance {c}"] + header(c, vdd0) + [
                sub, f"vdd vdd 0 {vdd0:.4f}", f"Xb vb vdd 0 {name}", "vt t 0 1.0", tail("T", "t", 16, fw, l),
                "iac 0 vb dc 0 ac 1", ".control", "set num_threads=1", "ac dec 10 1e6 1e10"] + \
                [f"meas ac z{k} find vm(vb) at={f}" for k, f in enumerate(FREQS)] + [".endc", ".end"]
            tasks.append((f"zout_{c}", "\n".join(L) + "\n", a.out, a.spiceinit))
        os.makedirs(a.out, exist_ok=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
            res = dict(ex.map(run, tasks))
    except Fail as e:
        print(f"bias: {e}", file=sys.stderr)
        sys.exit(2)
    fails = []
    rows = ["corner,vdd_factor,vds_v,vb_v,i_finger_ua"]
    spread = []
    for c in CORNERS:
        for vf in VDD_FACTORS:
            v = res[f"dc_{c}_{vf}"]
            for k, vds in enumerate(VDS):
                i = abs(v[f"i(vt{k})"]) / LOAD_FINGERS * 1e6
                rows.append(f"{c},{vf:.1f},{vds:.1f},{v['v(vb)']:.3f},{i:.2f}")
            for v0 in a.vds_nominal:
                x = v0 + (vf - 1) * vdd0
                k = max(i for i in range(len(VDS) - 1) if VDS[i] <= x + 1e-9)
                ia, ib = (abs(v[f"i(vt{j})"]) / LOAD_FINGERS * 1e6 for j in (k, k + 1))
                spread.append((ia + (ib - ia) * (x - VDS[k]) / (VDS[k + 1] - VDS[k]), c, vf, round(x, 2)))
    lo, hi = min(spread), max(spread)
    mid = (lo[0] + hi[0]) / 2
    half = (hi[0] - lo[0]) / 2 / mid
    if half > a.tolerance:
        fails.append(f"tail current spreads +-{half * 100:.1f} % around its midpoint {mid:.1f} uA per finger "
                     f"(min {lo[0]:.1f} at {lo[1]} VDD x{lo[2]} Vds {lo[3]}, max {hi[0]:.1f} at {hi[1]} VDD x{hi[2]} "
                     f"Vds {hi[3]}), more than +-{a.tolerance * 100:.0f} %")
    rep = ["# rg_bias_1 bench (generated by bench/bias/bias.py; `make bias`)", "",
           f"Hand CDL {a.bias_cdl}{' (DAMAGED: ' + a.damage + ')' if a.damage else ''}; kit models; corners typ "
           "(mos_tt, hbt_typ, res_typ, 27 C), slow (mos_ss, hbt_wcs, res_wcs, 85 C), fast (mos_ff, hbt_bcs, res_bcs,"
           f" 27 C); VDD = {vdd0:.2f} V x 0.9 / 1.0 / 1.1. Tail copy: fingers of the reference nMOS MR "
           f"({fw:.3f} x {l:.3f} um).", "",
           "## Tail current per finger (uA) against corner, VDD and the tail's drain voltage", "",
           "| corner | VDD | VB (V) | " + " | ".join(f"Vds {x:.1f}" for x in VDS) + " |",
           "|---|---|---|" + "---|" * len(VDS)]
    for c in CORNERS:
        for vf in VDD_FACTORS:
            v = res[f"dc_{c}_{vf}"]
            rep.append(f"| {c} | x{vf:.1f} | {v['v(vb)']:.3f} | " + " | ".join(
                f"{abs(v[f'i(vt{k})']) / LOAD_FINGERS * 1e6:.1f}" for k in range(len(VDS))) + " |")
    rep += ["", "Spread: tail drain at " + ", ".join(f"{x:.1f}" for x in a.vds_nominal) + " V at nominal VDD, moving "
            f"with VDD (cell levels are referred to VDD), all corners and VDD x 0.9 / 1.0 / 1.1: {lo[0]:.1f} to "
            f"{hi[0]:.1f} uA per finger, midpoint {mid:.1f} uA, +-{half * 100:.1f} % (target +-{a.tolerance * 100:.0f} %). "
            "The cells' tails are sized from the midpoint (`rulegrid size`).", "",
            "## Start-up, stability and output resistance", "",
            f"VDD ramp 0 -> {vdd0:.2f} V in 1 ns at 10 ns; tail copies of 16 fingers at Vds 1.0 V; at 300 ns a "
            f"{KICK_UA:.0f} uA step into VB for 100 ns.", "",
            "| corner | tail copies | DC tail (mA) | after start-up (mA) | ripple 200-299 ns (uA pp) | VB step (mV) | "
            "R_out (ohm) | ripple after the kick (uA pp) |", "|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        for n_load in (1, a.many):
            v = res[f"start_{c}_{n_load}"]
            # DC reference: the operating point at this corner and VDD, tail copy at Vds 1.0 V
            idc = abs(res[f"dc_{c}_1.0"][f"i(vt{VDS.index(1.0)})"]) / LOAD_FINGERS * 16 * n_load
            iend = abs(v["iend"])
            rout = (v["vbkick"] - v["vbpre"]) / (KICK_UA * 1e-6)
            rep.append(f"| {c} | {n_load} | {idc * 1e3:.3f} | {iend * 1e3:.3f} | {v['ipp'] * 1e6:.2f} | "
                       f"{(v['vbkick'] - v['vbpre']) * 1e3:.1f} | {rout:.0f} | {v['ipp2'] * 1e6:.2f} |")
            if abs(iend - idc) > 0.01 * idc:
                fails.append(f"start-up at {c} with {n_load} loads: tail {iend * 1e3:.3f} mA after start-up, "
                             f"{idc * 1e3:.3f} mA at DC")
            if v["ipp"] > 0.002 * idc or v["ipp2"] > 0.002 * idc:
                fails.append(f"{c} with {n_load} loads rings: {max(v['ipp'], v['ipp2']) * 1e6:.1f} uA pp")
    rep += ["", "## VB output impedance |Z| (ohm), one tail copy as load", "",
            "| corner | " + " | ".join(f"{float(f):.0e} Hz" for f in FREQS) + " |", "|---|" + "---|" * len(FREQS)]
    for c in CORNERS:
        v = res[f"zout_{c}"]
        rep.append(f"| {c} | " + " | ".join(f"{v[f'z{k}']:.0f}" for k in range(len(FREQS))) + " |")
    vt = res["dc_typ_1.0"]
    rep += ["", f"Supply current at typ: {abs(vt['i(vdd)']) * 1e3:.3f} mA "
            f"({abs(vt['i(vdd)']) * vdd0 * 1e3:.2f} mW).", ""]
    if fails:
        rep += ["## FAILED", ""] + [f"- {f}" for f in fails]
    # summary for `rulegrid size`: the reference finger, the midpoint it sizes tails from, and each corner's
    # largest tail current over VDD and drain voltage relative to the midpoint
    summ = ["name,value", f"finger_w_um,{fw:.3f}", f"l_um,{l:.3f}", f"i_finger_mid_ua,{mid:.2f}",
            f"i_finger_min_ua,{lo[0]:.2f}", f"i_finger_max_ua,{hi[0]:.2f}", f"spread_pct,{half * 100:.1f}"]
    for c in CORNERS:
        summ.append(f"factor_max_{c},{max(x[0] for x in spread if x[1] == c) / mid:.3f}")
        summ.append(f"factor_min_{c},{min(x[0] for x in spread if x[1] == c) / mid:.3f}")
        summ.append(f"vb_{c},{res[f'dc_{c}_1.0']['v(vb)']:.3f}")
    open(os.path.join(a.out, "bias_summary.csv"), "w").write("\n".join(summ) + "\n")
    open(os.path.join(a.out, "bias_tail.csv"), "w").write("\n".join(rows) + "\n")
    open(os.path.join(a.out, "report.md"), "w").write("\n".join(rep) + "\n")
    print("\n".join(rep))
    if a.check and fails:
        for f in fails:
            print(f"bias: FAIL {f}")
        sys.exit(1)


if __name__ == "__main__":
    main()
