#!/usr/bin/env python3
"""Every gate with a stated limit, at its limit (issue 19).

  gates.py --cases tests/cases/gates/gates.json --budget build/sizing/budget.csv [--ci build/char/*/ci.json]

For each gate of tests/cases/gates/gates.json: the limit the gate uses (the technology table through budget.csv, a
cell's .desc, what CI's runs recorded) must equal the limit stated there; then the gate's own code (checks_corner of
char.py, libverify's entry comparison, unmet.covers, the benches' eye test) is fed values just past the limit on
each side it guards, which must fail, and just inside, which must pass ('margin' of the file, a fraction of the
limit). One line per gate; exit 1 when a gate is not at its stated limit.
"""
import argparse
import glob
import json
import os
import sys
import types

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benches as B  # noqa: E402
import char  # noqa: E402
import common as C  # noqa: E402
import libverify  # noqa: E402
import unmet  # noqa: E402


class Run:
    def __init__(self):
        self.bad = 0

    def limit(self, gate, what, used, stated):
        ok = abs(used - stated) <= 1e-9 * max(1.0, abs(stated))
        if not ok:
            self.bad += 1
            print(f"gates {gate}: {what} is {used:g} where the stated limit is {stated:g} -- NOT at its stated limit")
        return ok

    def cases(self, gate, what, results):
        """results: [(label, value, expected_pass, passed)]"""
        wrong = [(lab, v, e) for lab, v, e, p in results if e != p]
        if wrong:
            self.bad += 1
            for lab, v, e in wrong:
                print(f"gates {gate}: {what}: {lab} ({v:.6g}) must {'pass' if e else 'fail'} and does not")
        else:
            print(f"gates {gate}: {what}: " + ", ".join(f"{lab} {v:.6g} {'passes' if e else 'fails'}"
                                                         for lab, v, e, _ in results))


def around(limit, m, sides):
    """[(label, value, must_pass)] just past (fail) and just inside (pass) a limit on the guarded sides.
    sides: 'below' (values under the limit fail), 'above' (values at or over it fail), 'over' (values over it fail,
    at it pass), 'both' (a band: limit is its half-width around 0, values are deviations)."""
    if sides == "below":
        return [("just below", limit * (1 - m), False), ("just above", limit * (1 + m), True)]
    if sides == "over":
        return [("just above", limit * (1 + m), False), ("at", limit, True), ("just below", limit * (1 - m), True)]
    if sides == "above":
        return [("just above", limit * (1 + m), False), ("at", limit, False), ("just below", limit * (1 - m), True)]
    return [("just past, high", limit * (1 + m), False), ("just inside, high", limit * (1 - m), True),
            ("just past, low", -limit * (1 + m), False), ("just inside, low", -limit * (1 - m), True)]


def checks_pass(desc, budget, corner, r):
    cell = types.SimpleNamespace(desc=desc, budget=budget)
    return not char.checks_corner(cell, corner, r)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cases", required=True)
    ap.add_argument("--budget", required=True)
    ap.add_argument("--ci", nargs="*", default=[])
    a = ap.parse_args()
    spec = json.load(open(a.cases))
    m, G = spec["margin"], spec["gates"]
    budget = C.read_budget(a.budget)
    descs = {}
    for p in sorted(glob.glob(os.path.join(C.ROOT, "cells", "*", "*.desc"))):
        d = C.Desc(p)
        descs[d.cell] = d
    run = Run()

    # Liberty: |re-simulated - entry| <= tol x |entry|
    g = G["liberty"]
    tol = budget["liberty_resim_tolerance"]
    if run.limit("liberty", "budget.csv liberty_resim_tolerance", tol, g["limit"]):
        entry = 10.0
        res = []
        for lab, dev, exp in around(g["limit"], m, "both"):
            rep = libverify.Report("gate", "typ", "gate.lib")
            res.append((lab + " (deviation in % of the entry)", dev * 100, exp,
                        rep.value("entry", entry * (1 + dev), entry, tol, "ps")))
        run.cases("liberty", "a re-simulated entry against its table entry", res)

    # UNMET.md covers a failed figure re-measured within rel of the listed value
    g = G["unmet_cover"]
    rel = budget["unmet_cover_tolerance"]
    if run.limit("unmet_cover", "budget.csv unmet_cover_tolerance", rel, g["limit"]):
        res = [(lab, dev * 100, exp, unmet.covers("100 mV", f"{100 * (1 + dev):.4f} mV", rel))
               for lab, dev, exp in around(g["limit"], m, "both")]
        run.cases("unmet_cover", "a re-measured figure against the listed 100 mV (deviation in %)", res)

    # Vce of every HBT below BVceo
    g = G["vce"]
    logic = [d for d in descs.values() if "logic" in d.benches]
    if run.limit("vce", "budget.csv vce_limit", budget["vce_limit"], g["limit_v"]):
        res = [(lab, v, exp, checks_pass(logic[0], budget, "typ", {"vce_max": {"Q1": v}}))
               for lab, v, exp in around(g["limit_v"], m, "above")]
        run.cases("vce", "largest HBT Vce (V)", res)

    # eye: every bit reaches the fraction of the stated swing
    g = G["eye"]
    if run.limit("eye", "budget.csv eye_min_fraction", budget["eye_min_fraction"], g["limit"]):
        res = [(lab, f, exp, B.eye_ok(f * 0.3, 0.3, budget)) for lab, f, exp in around(g["limit"], m, "below")]
        run.cases("eye", "eye opening over the stated swing", res)

    # swing of every logic cell, typ and slow, single-ended and differential; CI's runs recorded the stated swing
    g = G["swing"]
    for d in logic:
        res = []
        for corner in ("typ", "slow"):
            st, _ = C.stated_swing(d, corner)
            if corner == "typ":
                run.limit("swing", f"{d.cell} stated swing at typ (V)", st, d.raw["swing_mV"] / 1e3 * g["limit"])
            pos, neg = d.outputs()[0][0], d.outputs()[0][1]
            for key, lim in ((pos, st), (f"{pos}-{neg} pp", 2 * st)):
                for lab, v, exp in around(lim, m, "below"):
                    r = {"bits": {"stated_swing_v": st, "swing_v": {key: v}, "differing": 0, "samples": 1,
                                  "spice": [], "verilog": []}}
                    res.append((f"{corner} {key} {lab}", v * 1e3, exp, checks_pass(d, budget, corner, r)))
        run.cases("swing", f"{d.cell} swing (mV) against its stated swing", res)
    for p in a.ci:
        ci = json.load(open(p))
        d = descs[ci["cell"]]
        for corner, r in ci["corners"].items():
            if "bits" in r:
                run.limit("swing", f"{p}: {corner} stated swing the CI run judged by (V)",
                          r["bits"]["stated_swing_v"], C.stated_swing(d, corner)[0])

    # the bias cell: tail current per finger within the stated band; the row's near and far end; start-up
    bias = [d for d in descs.values() if d.kind == "bias"]
    for d in bias:
        t = d.raw["dc_tail"]
        g = G["bias_tail"]
        run.limit("bias_tail", f"{d.cell} .desc dc_tail current_uA", t["current_uA"], g["current_uA"])
        run.limit("bias_tail", f"{d.cell} .desc dc_tail tolerance_pct", t["tolerance_pct"], g["tolerance_pct"])
        res = []
        for lab, dev, exp in around(g["tolerance_pct"] / 100, m, "both"):
            i = g["current_uA"] * (1 + dev)
            r = {"op": {"bias": {"vdd_labels": ["x1.0"], "vds_V": [1.1], "tail_ua": [[i]]}}}
            res.append((lab, i, exp, checks_pass(d, budget, "typ", r)))
        run.cases("bias_tail", f"{d.cell} tail current per finger (uA)", res)
        g = G["row_tail"]
        res = []
        for where in ("near", "far"):
            for lab, dev, exp in around(g["tolerance_pct"] / 100, m, "both"):
                i = g["current_uA"] * (1 + dev)
                row = {"i_near_ua": g["current_uA"], "i_far_ua": g["current_uA"], "settle_ns": 1.0,
                       "fingers": 1, "length_um": 1}
                row[f"i_{where}_ua"] = i
                row["i_far_tran_ua"] = row["i_far_ua"]
                res.append((f"{where} end {lab}", i, exp, checks_pass(d, budget, "typ", {"op": {"row": row}})))
        run.cases("row_tail", f"{d.cell} row tail current per finger (uA)", res)
        g = G["row_startup"]
        res = []
        for lab, dev, exp in around(g["limit"], m, "both"):
            i0 = t["current_uA"]   # the tails at their design current: only the start-up gate is at its limit
            row = {"i_near_ua": i0, "i_far_ua": i0, "settle_ns": 1.0, "fingers": 1, "length_um": 1,
                   "i_far_tran_ua": i0 * (1 + dev)}
            res.append((lab + " (deviation in %)", dev * 100, exp, checks_pass(d, budget, "typ", {"op": {"row": row}})))
        run.cases("row_startup", f"{d.cell} far-end tail after start-up against DC", res)

    # the current-budget bench (bench/budget): ICMAX per emitter at the fast corner, the switching-swing bound
    sys.path.insert(0, os.path.join(C.ROOT, "bench", "budget"))
    import budget as BB
    g = G["budget_icmax"]
    if run.limit("budget_icmax", "budget.csv icmax_ma_per_emitter", budget["icmax_ma_per_emitter"], g["limit_ma"]):
        res = [(lab, v, exp, not BB.over_icmax(v, budget["icmax_ma_per_emitter"]))
               for lab, v, exp in around(g["limit_ma"], m, "over")]
        run.cases("budget_icmax", "HBT collector current per emitter (mA)", res)
    g = G["budget_swing"]
    sw = max(v for (name, corner), v in C.read_levels().items() if name == "hbt_switch_swing")
    res = [(lab, v * 1e3, exp, not BB.below_switch_swing(v, sw)) for lab, v, exp in around(sw * g["limit"], m, "below")]
    run.cases("budget_swing", f"an output pair's static swing (mV) against the switching swing {sw * 1e3:.0f} mV", res)

    # DC resistance of the cells with a DC test
    g = G["dc_resistance"]
    dc = [d for d in descs.values() if "resistance_ohm" in d.raw]
    for d in dc:
        st = g["cells"].get(d.cell)
        if st is None:
            run.bad += 1
            print(f"gates dc_resistance: {d.cell} states a resistance that {a.cases} does not list")
            continue
        run.limit("dc_resistance", f"{d.cell} .desc resistance_ohm", d.raw["resistance_ohm"], st["resistance_ohm"])
        run.limit("dc_resistance", f"{d.cell} .desc tolerance_pct", d.raw["tolerance_pct"], st["tolerance_pct"])
        res = []
        for lab, dev, exp in around(st["tolerance_pct"] / 100, m, "both"):
            v = st["resistance_ohm"] * (1 + dev)
            res.append((lab, v, exp, checks_pass(d, budget, "typ", {"op": {"dc_r_ohm": {"P": v}}})))
        run.cases("dc_resistance", f"{d.cell} resistance (ohm)", res)

    print(f"gates: {'every gate sits at its stated limit' if not run.bad else f'{run.bad} gate(s) NOT at the stated limit'}"
          f" ({a.cases})")
    return 1 if run.bad else 0


if __name__ == "__main__":
    sys.exit(main())
