#!/usr/bin/env python3
"""Schematic-level proof of the headroom budget: one ngspice operating-point bench per stack and corner,
built from the sizes `rulegrid size` wrote (sizes.csv, budget.csv).

Each bench holds the stack with the input fully switched (CML levels from the one supply), its tail biased
from rg_bias_1's hand CDL (cells/rg_bias_1/rg_bias_1.cdl), and a reference copy of the load resistor that
carries a test current (it gives R_L at the corner). Multi-finger nMOS are written as one device per finger, as
the extraction writes them. Checks, per device (each failure names the device):
  HBT   Vce < vce_limit (BVceo target 1.6 V; the margin to the 1.4 V minimum is reported); collector current
        <= ICMAX x Nx; an HBT that conducts is not saturated (Vbc < 0.6 V)
  nMOS  Vgs < vgs_limit; an nMOS that conducts (Vgs > Vt) is saturated (Vds >= Vgs - Vt)
  tail  I_tail within +-tail_tolerance of the design current (rulegrid size) at every corner
  swing |V(Q) - V(QN)| equals I_tail x R_L(corner) within 10 %
Exit status 1 if any check fails. Corners run as parallel ngspice processes (--jobs).
"""
import argparse
import concurrent.futures
import csv
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "common"))
import cellkit  # noqa: E402

CORNERS = {  # name: (mos, hbt, res, temp, supply factor)
    "typ": ("mos_tt", "hbt_typ", "res_typ", 27, 1.0),
    "slow": ("mos_ss", "hbt_wcs", "res_wcs", 85, 0.9),
    "fast": ("mos_ff", "hbt_bcs", "res_bcs", 27, 1.1),
}
STACKS = ["latcht1", "latcht2", "latch", "xor", "bufdat", "bufo50"]
BIAS_CDL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "cells", "rg_bias_1", "rg_bias_1.cdl")


def bias_subckt(path, damage):
    """The bias cell's hand CDL (named like its file) as an ngspice subcircuit (cellkit.cdl_as_spice);
    damage double-ra: its reference resistor RA twice as long."""
    def double_ra(name, p):
        if name == "RA":
            p["l"] = f"{2 * float(p['l'].rstrip('u'))}u"
    name = os.path.splitext(os.path.basename(path))[0]
    return name, cellkit.cdl_as_spice(path, name, edit=double_ra if damage == "double-ra" else None)


def load(args):
    sizes = {(r["cell"], r["stage"]): r for r in csv.DictReader(open(args.sizes))}
    budget = {r["name"]: float(r["value"]) for r in csv.DictReader(open(args.budget))}
    return sizes, budget


def nmos(name, d, g, s, w, ng, l):
    """One device per finger, as the extraction writes a multi-finger nMOS."""
    ng = int(ng)
    wf = float(w) / ng
    return "\n".join(f"X{name}_f{k} {d} {g} {s} 0 sg13_lv_nmos w={wf:.3f}u l={float(l):.3f}u ng=1" for k in range(ng))


def npn(name, c, b, e, nx):
    """Collector through a 0 V source (its current is checked against ICMAX x Nx)."""
    return f"vc_{name} {c} c_{name} 0\nX{name} c_{name} {b} {e} 0 npn13G2 Nx={int(nx)}"


def res(name, a, b, kind, w, l):
    return f"X{name} {a} {b} 0 {kind} w={float(w):.3f}u l={float(l):.3f}u"


def build(stack, corner, sizes, budget, damage):
    mos, hbt, rlib, temp, fac = CORNERS[corner]
    vdd = budget["vdd"] * fac
    dvh, dvm = budget["swing_hbt"], budget["swing_mos"]
    bname, bsub = bias_subckt(BIAS_CDL, damage if damage == "double-ra" else None)
    lines = [f"* stack bench {stack} at {corner}", f".lib cornerMOSlv.lib {mos}", f".lib cornerHBT.lib {hbt}",
             f".lib cornerRES.lib {rlib}", f".temp {temp}", f"vdd vdd 0 {vdd:.4f}"] + bsub + \
        [f"Xbias vbn vdd 0 {bname}"]
    hbts, moss = [], []  # (name, c, b, e, nx) / (name, d, g, s)

    def q(name, c, b, e, nx):
        hbts.append((name, c, b, e, int(nx)))
        lines.append(npn(name, c, b, e, nx))

    def m(name, d, g, s, w, ng, l):
        moss.append((name, d, g, s))
        lines.append(nmos(name, d, g, s, w, ng, l))

    def loads(row, extra_parallel=None):
        w, l = row["rl_w_um"], row["rl_l_um"]
        if damage == "halve-rl":
            w = f"{2 * float(w):.3f}"  # same length, twice the width: half the resistance
        lines.append(res("RL1", "vdd", "q", row["rl_kind"], w, l))
        lines.append(res("RL2", "vdd", "qn", row["rl_kind"], w, l))
        if extra_parallel:
            lines.append(f"Rext1 vdd q {extra_parallel}")
            lines.append(f"Rext2 vdd qn {extra_parallel}")
        # reference copy of the design resistor (never damaged): R_L at this corner
        lines.append(f"Iref 0 rref 100u")
        lines.append(res("Rlref", "rref", "vdd", row["rl_kind"], row["rl_w_um"], row["rl_l_um"]))

    def tail(row, node):
        lines.append(f"vtail {node} tm 0")
        m("MT", "tm", "vbn", "0", row["tail_w_um"], row["tail_ng"], row["tail_l_um"])
        tails.append("vtail")

    def follower(tag, base, out, ef):
        q("QF" + tag, "vdd", base, out, ef["nx_ef"])
        m("MF" + tag, out, "vbn", "0", ef["efsrc_w_um"], ef["efsrc_ng"], bias_l)

    expect_rpar = None
    tails = []
    bias_l = sizes[("rg_bias_1", "reference")]["tail_l_um"]
    if stack in ("latcht1", "latcht2", "latch"):
        dr = stack[-1]
        row = sizes[(f"rg_latcht_{dr}", "latch")] if stack != "latch" else sizes[("rg_latch_1", "latch (no tail)")]
        ef = sizes[(f"rg_dff_{'1' if stack == 'latch' else dr}", "clock followers (shared)")]
        lines += [f"vck ckin 0 {vdd:.4f}", f"vckn ckinn 0 {vdd - dvm:.4f}",
                  f"vd d 0 {vdd:.4f}", f"vdn dn 0 {vdd - dvh:.4f}"]
        follower("1", "ckin", "ck", ef)  # the clock drivers' followers (the latch without tail has none)
        follower("2", "ckinn", "ckn", ef)
        loads(row)
        q("QD1", "qn", "d", "ed", row["nx"])
        q("QD2", "q", "dn", "ed", row["nx"])
        q("QH1", "qn", "q", "eh", row["nx"])
        q("QH2", "q", "qn", "eh", row["nx"])
        if stack != "latch":
            m("MC1", "ed", "ck", "t", row["mos_w_um"], row["mos_ng"], row["mos_l_um"])
            m("MC2", "eh", "ckn", "t", row["mos_w_um"], row["mos_ng"], row["mos_l_um"])
            tail(row, "t")
        else:  # the sources share R_T to ground (no current source)
            m("MC1", "ed", "ck", "t", row["mos_w_um"], row["mos_ng"], row["mos_l_um"])
            m("MC2", "eh", "ckn", "t", row["mos_w_um"], row["mos_ng"], row["mos_l_um"])
            lines.append("vtail t tr 0")
            lines.append(res("Rt", "tr", "0", row["extra_kind"], row["extra_w_um"], row["extra_l_um"]))
    elif stack == "xor":
        row = sizes[("rg_xor2_1", "xor")]
        lines += [f"va a 0 {vdd:.4f}", f"van an 0 {vdd - dvm:.4f}", f"vbi bin 0 {vdd:.4f}",
                  f"vbin binn 0 {vdd - dvm:.4f}"]
        follower("1", "bin", "b", row)
        follower("2", "binn", "bn", row)
        loads(row)
        q("Q1", "qn", "a", "e1", row["nx"])
        q("Q2", "q", "an", "e1", row["nx"])
        q("Q3", "q", "a", "e2", row["nx"])
        q("Q4", "qn", "an", "e2", row["nx"])
        m("M1", "e1", "b", "t", row["mos_w_um"], row["mos_ng"], row["mos_l_um"])
        m("M2", "e2", "bn", "t", row["mos_w_um"], row["mos_ng"], row["mos_l_um"])
        tail(row, "t")
    elif stack == "bufdat":
        row = sizes[("rg_bufdat_1", "data buffer")]
        lines += [f"vi in 0 {vdd:.4f}", f"vin inn 0 {vdd - dvm:.4f}"]
        loads(row)
        q("QA", "qn", "in", "e", row["nx"])
        q("QB", "q", "inn", "e", row["nx"])
        tail(row, "e")
        follower("1", "q", "o", row)
        follower("2", "qn", "on", row)
    elif stack == "bufo50":
        row = sizes[("rg_bufo50_1", "output buffer")]
        lines += [f"vi in 0 {vdd:.4f}", f"vin inn 0 {vdd - dvh:.4f}"]
        loads(row, extra_parallel="50")
        expect_rpar = 50.0
        q("QA", "qn", "in", "e", row["nx"])
        q("QB", "q", "inn", "e", row["nx"])
        tail(row, "e")
    lines += [".control", "set noaskquit", "set num_threads=1", "op", "print all", ".endc", ".end"]
    design_ma = float(row["i_tail_ma"])
    return "\n".join(lines) + "\n", hbts, moss, expect_rpar, design_ma, bool(tails)


def run_one(task):
    stack, corner, sizes, budget, outdir, spiceinit, damage = task
    deck, hbts, moss, rpar, design_ma, has_tail = build(stack, corner, sizes, budget, damage)
    d = os.path.join(outdir, f"{stack}_{corner}")
    p = cellkit.ngspice(d, deck, spiceinit)
    v = {}
    for line in p.stdout.splitlines():
        mm = re.match(r"^(\S+) = (\S+)$", line.strip())
        if mm:
            try:
                v[mm.group(1).lower()] = float(mm.group(2))
            except ValueError:
                pass
    if p.returncode != 0 or "q" not in v:
        return stack, corner, [f"FAIL ngspice did not converge or failed (see {d}/ngspice.log)"], {}
    return (stack, corner) + check(stack, corner, v, hbts, moss, rpar, budget, design_ma, has_tail)


def check(stack, corner, v, hbts, moss, rpar, budget, design_ma, has_tail):
    msgs, info = [], {}
    V = lambda n: 0.0 if n == "0" else v[n]  # noqa: E731
    vt = budget["mos_vt"]
    vce_max = -1
    ic_max = -1
    for name, c, b, e, nx in hbts:
        vce, vbe, vbc = V(c) - V(e), V(b) - V(e), V(b) - V(c)
        ic = abs(v.get(f"vc_{name.lower()}#branch", 0.0)) * 1e3
        if ic / nx > ic_max:
            ic_max, info["ic_max_dev"] = ic / nx, name
        if ic > budget["icmax_ma_per_emitter"] * nx:
            msgs.append(f"FAIL {name}: collector current {ic:.3f} mA > ICMAX {budget['icmax_ma_per_emitter']:.2f} mA x "
                        f"Nx {nx}")
        if vce > vce_max:
            vce_max, info["vce_max_dev"] = vce, name
        if vce >= budget["vce_limit"]:
            msgs.append(f"FAIL {name}: Vce {vce:.3f} V >= BVceo {budget['vce_limit']:.2f} V")
        if vbe > 0.7 and vbc > 0.6:
            msgs.append(f"FAIL {name}: saturated (Vbc {vbc:.3f} V)")
    info["vce_max"] = vce_max
    info["ic_max"] = ic_max
    vgs_max = 0
    for name, d, g, s in moss:
        vgs, vds = V(g) - V(s), V(d) - V(s)
        vgs_max = max(vgs_max, vgs)
        if vgs >= budget["vgs_limit"]:
            msgs.append(f"FAIL {name}: Vgs {vgs:.3f} V >= {budget['vgs_limit']:.2f} V")
        if vgs > vt + 0.05 and vds < vgs - vt:
            msgs.append(f"FAIL {name}: not saturated (Vds {vds:.3f} < Vgs - Vt {vgs - vt:.3f})")
        if name == "MT":
            info["tail_vds"] = vds
    info["vgs_max"] = vgs_max
    itail = abs(v["vtail#branch"])
    rl = (V("rref") - V("vdd")) / 100e-6
    r_eff = rl * rpar / (rl + rpar) if rpar else rl
    swing = abs(V("q") - V("qn"))
    want = itail * r_eff
    info.update(itail_ma=itail * 1e3, rl=r_eff, swing=swing, want=want, ratio=itail * 1e3 / design_ma)
    # the XOR/AND lower pair is sized for this corner's tail current (rulegrid size, pair_current_factor)
    factor = budget.get(f"pair_current_factor_{corner}")
    if stack == "xor" and factor is not None and itail * 1e3 > factor * design_ma:
        msgs.append(f"FAIL tail current {itail * 1e3:.3f} mA is over {factor:.2f} x the design "
                    f"{design_ma:.3f} mA that the pair was sized for")
    tol = budget["tail_tolerance"]
    if has_tail and abs(itail * 1e3 / design_ma - 1) > tol + 1e-9:
        msgs.append(f"FAIL MT: tail current {itail * 1e3:.3f} mA is {itail * 1e3 / design_ma:.3f} x the design "
                    f"{design_ma:.3f} mA (allowed +-{tol * 100:.0f} %)")
    if abs(swing - want) > 0.10 * want:
        msgs.append(f"FAIL swing {swing * 1e3:.0f} mV != I_tail x R_L = {itail * 1e3:.3f} mA x {r_eff:.1f} ohm = "
                    f"{want * 1e3:.0f} mV (more than 10 % apart)")
    return msgs, info


NAMES = {"latcht1": "latch with tail (rg_latcht_1)", "latcht2": "latch with tail (rg_latcht_2)",
         "latch": "latch without tail (rg_latch_1)",
         "xor": "XOR/AND with input follower", "bufdat": "data buffer with output followers (rg_bufdat_1)",
         "bufo50": "output buffer into 50 ohm (rg_bufo50_1)"}


def headroom_table(results):
    """Simulated per-corner section for docs/headroom.md. Rounded so that it is reproducible: currents to
    0.1 mA, voltages to 10 mV, ratios to 0.05."""
    def r(x, step):
        return round(x / step) * step
    out = ["## Simulated operating points (stack benches, `make stacks`)", "",
           "ngspice operating point of each stack with its input fully switched, tails from rg_bias_1's hand CDL,"
           " multi-finger nMOS as one device per finger; corners typ (mos_tt, hbt_typ, res_typ, 27 C, VDD), slow"
           " (mos_ss, hbt_wcs, res_wcs, 85 C, VDD - 10 %), fast (mos_ff, hbt_bcs, res_bcs, 27 C, VDD + 10 %)."
           " Rounded for a reproducible page: currents to 0.1 mA (per emitter to 0.05 mA), voltages to 10 mV,"
           " I_tail / design to 0.01. Every bench passes its checks (HBT Vce < BVceo 1.6 V, HBT current <= ICMAX x Nx,"
           " no saturated HBT, saturated nMOS, nMOS Vgs < 1.65 V, I_tail within +-10 % of design, swing = I_tail x"
           " R_L within 10 %).", "",
           "| stack | corner | I_tail (mA) | I_tail / design | swing (V) | I_tail x R_L (V) | tail Vds (V) |"
           " max HBT Vce (V) | margin to 1.4 V | max HBT current (mA/emitter) | max nMOS Vgs (V) |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for stack, corner, msgs, info in results:
        tv = info.get("tail_vds")
        out.append(f"| {NAMES[stack]} | {corner} | {r(info['itail_ma'], 0.1):.1f} | {r(info['ratio'], 0.01):.2f} | "
                   f"{r(info['swing'], 0.01):.2f} | {r(info['want'], 0.01):.2f} | "
                   f"{'-' if tv is None else format(r(tv, 0.01), '.2f')} | "
                   f"{r(info['vce_max'], 0.01):.2f} ({info['vce_max_dev']}) | {r(1.4 - info['vce_max'], 0.01):+.2f} | "
                   f"{r(info['ic_max'], 0.05):.2f} ({info['ic_max_dev']}) | {r(info['vgs_max'], 0.01):.2f} |")
    return "\n".join(out) + "\n"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--sizes", required=True)
    ap.add_argument("--budget", required=True)
    ap.add_argument("--spiceinit", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--only", nargs="*", default=STACKS)
    ap.add_argument("--corners", nargs="*", default=list(CORNERS))
    ap.add_argument("--damage", choices=["halve-rl", "double-ra"], default=None)
    a = ap.parse_args()
    sizes, budget = load(a)
    os.makedirs(a.out, exist_ok=True)
    for name in ("summary.txt", "headroom_sim.md"):  # written again only if every bench passes
        if os.path.exists(os.path.join(a.out, name)):
            os.remove(os.path.join(a.out, name))
    tasks = [(s, c, sizes, budget, a.out, a.spiceinit, a.damage) for s in a.only for c in a.corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        results = list(ex.map(run_one, tasks))
    bad = 0
    out = ["# Stack benches (generated by `make stacks`, bench/stacks/stacks.py; ngspice operating point, input fully"
           " switched)", "",
           "| stack | corner | I_tail (mA) | R_L (ohm) | swing (mV) | I_tail x R_L (mV) | tail Vds (V) | max HBT Vce (V) |"
           " max HBT current (mA/emitter) | max nMOS Vgs (V) | I_tail / design | result |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for stack, corner, msgs, info in results:
        bad += bool(msgs)
        if info:
            out.append(f"| {stack} | {corner} | {info['itail_ma']:.2f} | {info['rl']:.1f} | {info['swing'] * 1e3:.0f} | "
                       f"{info['want'] * 1e3:.0f} | {info.get('tail_vds', float('nan')):.2f} | "
                       f"{info['vce_max']:.2f} ({info['vce_max_dev']}) | {info['ic_max']:.2f} ({info['ic_max_dev']}) | "
                       f"{info['vgs_max']:.2f} | "
                       f"{info['ratio']:.2f} | {'FAIL' if msgs else 'pass'} |")
        for msg in msgs:
            print(f"{stack} {corner}: {msg}")
    text = "\n".join(out) + "\n"
    with open(os.path.join(a.out, "summary.md"), "w") as f:
        f.write(text)
    print(text)
    if bad:
        print(f"stacks: FAIL ({bad} of {len(results)} benches)")
        sys.exit(1)
    with open(os.path.join(a.out, "summary.txt"), "w") as f:
        f.write(text)
    with open(os.path.join(a.out, "headroom_sim.md"), "w") as f:
        f.write(headroom_table(results))
    print(f"stacks: all {len(results)} benches pass")


if __name__ == "__main__":
    main()
