#!/usr/bin/env python3
"""The characterizer (issue 10): one bench for every described cell, on its extracted netlist.

  char.py full  --desc D --cdl C --pex P --model V --lef L --sizes S --budget B --spiceinit I --out DIR [--jobs N]
        every corner (typ, slow, fast): levels, static current, input capacitance, DC test, bit pattern against the
        Verilog model, swing, every arc's NLDM tables, setup/hold, toggle rate, Vce of every HBT -> DIR/char.json
  char.py ci    (same arguments) --lib LIBDIR [--corners typ slow]
        the CI subset: bits + swing + Vce at typ and slow (--corners); at every corner the operating point, every
        arc over the NLDM grid (B.CI_LOADS) and the setup/hold brackets, against the three Liberty files and the
        stored results (libverify.py)
  (bench/char/libverify.py check: every cell's ci.json against a Liberty directory)
Checks print 'FAIL ...' lines and exit 3; the results are written anyway. Every ngspice run is its own process
with one thread; --jobs of them run at a time.
"""
import argparse
import concurrent.futures
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benches as B  # noqa: E402
import common as C  # noqa: E402
import liberty  # noqa: E402


def pool(jobs):
    ex = concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs))
    return ex


def rnd(x, n=3):
    if isinstance(x, float):
        return round(x, n)
    if isinstance(x, list):
        return [rnd(v, n) for v in x]
    if isinstance(x, dict):
        return {k: rnd(v, n) for k, v in x.items()}
    return x


def vce_limits(budget):
    return budget["vce_limit"], budget.get("vce_min_rating")


def fail(figure, target, measured, corner, text):
    return {"figure": figure, "target": target, "measured": measured, "corner": corner, "text": "FAIL " + text}


def checks_corner(cell, corner, r):
    """Failed checks of one corner's results (swing, bits, Vce, DC test, toggle, setup/hold), as dicts."""
    d = cell.desc
    msgs = []
    b = r.get("bits")
    if b:
        st = b["stated_swing_v"]
        for k, v in b["swing_v"].items():
            pp = k.endswith(" pp")
            lim = 2 * st if pp else st
            if v < lim:
                what = "differential swing (pp)" if pp else "single-ended swing"
                msgs.append(fail(f"{k.replace(' pp', '')} {what}", f">= {lim * 1e3:.0f} mV", f"{v * 1e3:.0f} mV", corner,
                                 f"swing {corner}: {k} {what} {v * 1e3:.1f} mV below the stated {lim * 1e3:.0f} mV"))
        if b["differing"]:
            bad = [i for i, (x, y) in enumerate(zip(b["spice"], b["verilog"])) if x != y]
            msgs.append(fail("bits equal to the Verilog model", f"{b['samples']} of {b['samples']}",
                             f"{b['samples'] - b['differing']} of {b['samples']}", corner,
                             f"bits {corner}: {b['differing']} of {b['samples']} sampled bits differ from the Verilog "
                             f"model (first at sample {bad[0]}: ngspice {b['spice'][bad[0]]}, Verilog "
                             f"{b['verilog'][bad[0]]})"))
    lim, _ = vce_limits(cell.budget)
    vm = r.get("vce_max", {})
    if vm:
        dev, v = B.worst_device(vm)
        if v >= lim:
            msgs.append(fail("largest HBT Vce", f"< {lim} V", f"{v:.3f} V", corner,
                             f"vce {corner}: {dev} Vce max {v:.3f} V >= BVceo {lim} V"))
    bz = r.get("op", {}).get("bias")
    if bz:
        t = d.raw["dc_tail"]
        lo, hi = t["current_uA"] * (1 - t["tolerance_pct"] / 100), t["current_uA"] * (1 + t["tolerance_pct"] / 100)
        for lab, row in zip(bz["vdd_labels"], bz["tail_ua"]):
            for vds, i in zip(bz["vds_V"], row):
                if not lo <= i <= hi:
                    msgs.append(fail(f"tail current per finger, VDD {lab}, Vds {vds} V",
                                     f"{t['current_uA']} uA +- {t['tolerance_pct']} %", f"{i:.1f} uA", corner,
                                     f"bias {corner}: tail current {i:.1f} uA per finger (VDD {lab}, Vds {vds} V) "
                                     f"outside {t['current_uA']} uA +- {t['tolerance_pct']} %"))
    rz = r.get("op", {}).get("row")
    if rz:
        t = d.raw["dc_tail"]
        lo, hi = t["current_uA"] * (1 - t["tolerance_pct"] / 100), t["current_uA"] * (1 + t["tolerance_pct"] / 100)
        for where, i in (("near", rz["i_near_ua"]), ("far", rz["i_far_ua"])):
            if not lo <= i <= hi:
                msgs.append(fail(f"row: tail current per finger at the {where} end", f"{t['current_uA']} uA +- "
                                 f"{t['tolerance_pct']} %", f"{i:.1f} uA", corner,
                                 f"row {corner}: {where}-end tail {i:.1f} uA per finger outside {t['current_uA']} uA "
                                 f"+- {t['tolerance_pct']} % ({rz['fingers']} fingers on {rz['length_um']:g} um)"))
        if rz["settle_ns"] is None or abs(rz["i_far_tran_ua"] / rz["i_far_ua"] - 1) > 0.01:
            msgs.append(fail("row: start-up", "far-end tail within 1 % of DC", f"{rz['i_far_tran_ua']:.1f} uA", corner,
                             f"row {corner}: after start-up the far-end tail carries {rz['i_far_tran_ua']:.1f} uA per "
                             f"finger, DC {rz['i_far_ua']:.1f} uA"))
    if "dc_r_ohm" in r.get("op", {}):
        r0, tol = d.raw.get("resistance_ohm"), d.raw.get("tolerance_pct")
        if r0 is None or tol is None:
            raise C.DescError(f"{d.path}:1: a dc cell needs resistance_ohm and tolerance_pct")
        for p, v in r["op"]["dc_r_ohm"].items():
            if v is None or abs(v - r0) > tol / 100 * r0:
                msgs.append(fail(f"{p} resistance", f"{r0} ohm +- {tol} %", f"{v:.1f} ohm" if v else "open", corner,
                                 f"dc {corner}: {p} resistance {v if v is None else round(v, 1)} ohm outside {r0} ohm +- {tol} %"))
    for k, t in r.get("toggle", {}).items():
        if t["f_max_ghz"] is None:
            what = "data rate" if d.kind in ("mux", "comb", "buffer") else "toggle rate"
            msgs.append(fail(f"{what} FO{k}", "a passing clock rate", "none", corner,
                             f"toggle {corner} FO{k}: no clock rate passes ({what})"))
    for which, a in r.get("constraints", {}).items():
        if "tests" in a:   # CI's brackets of the stored constraints: judged against the Liberty (libverify.py)
            continue
        for k in ("rise", "fall"):
            if a.get(k) is None:
                msgs.append(fail(f"{which} (data {k})", "a passing offset", "none in the scan", corner,
                                 f"{which} {corner}: data {k}: no offset of the scan passes"))
    return msgs


def corner_op(cell, corner, ac=True):
    lv = B.follower_levels(cell, corner)
    op = B.op_bench(cell, corner, lv, ac)
    if cell.desc.kind == "bias":
        op["bias"] = B.bias_bench(cell, corner)
        op["row"] = B.row_bench(cell, corner)
    if cell.desc.inputs():
        op["cin_ac_ff"] = op["cin_ff"]
        op["cin_ff"] = B.cin_bench(cell, corner, op)
    return op


STEPS = ("op", "bits", "arcs", "constraints", "toggle")


def cmd_full(a):
    t_start = time.time()
    cell = B.Cell(a)
    cell.prep()
    d = cell.desc
    ex = pool(a.jobs)
    corners = a.corners
    steps = set(a.steps)
    old = None
    prev = os.path.join(a.out, "char.json")
    if steps != set(STEPS) and os.path.exists(prev):   # the steps not run are taken from the previous full run
        import json
        old = json.load(open(prev))
    elif steps != set(STEPS) and "op" not in steps:
        raise SystemExit(f"char: --steps without op needs a previous full run ({prev})")
    if "op" in steps:
        ops = dict(zip(corners, ex.map(lambda c: corner_op(cell, c), corners)))
    else:
        ops = {c: old["corners"][c]["op"] for c in corners}  # (old exists: checked above)
    res = {"cell": d.cell, "kind": d.kind, "corners": {}}
    area, (w, h) = C.lef_area(a.lef, d.cell)
    res["area_um2"], res["size_um"] = area, [w, h]
    futs = {}
    logic = "logic" in d.benches
    arcs = B.arcs_of(cell) if logic else []
    res["arcs"] = arcs
    res["axes"] = {"trans": B.TRANS_PS, "loads": B.LOADS_FF}
    res["limits"] = {"vce_limit": cell.budget["vce_limit"], "vce_min_rating": cell.budget["vce_min_rating"]}
    if logic and not d.seq():
        res["function"] = B.functions(cell)
    for c in corners:
        if logic:
            if "bits" in steps:
                futs[(c, "bits")] = ex.submit(B.bits_bench, cell, c, ops[c])
            for arc in arcs:
                if "arcs" in steps:
                    futs[(c, "arc", arc["id"])] = ex.submit(B.arc_bench, cell, c, ops[c], arc)
            if d.seq() and "constraints" in steps:
                for which in ("setup", "hold"):
                    futs[(c, "cons", which)] = ex.submit(B.constraint_bench, cell, c, ops[c], which)
    out = {c: {"op": ops[c], "conditions": list(C.CORNERS[c])} for c in corners}
    if old:
        for c in corners:
            for k, st in (("bits", "bits"), ("arcs", "arcs"), ("constraints", "constraints"), ("toggle", "toggle")):
                if st not in steps and k in old["corners"][c]:
                    out[c][k] = old["corners"][c][k]
    for k, f in futs.items():
        c = k[0]
        r = f.result()
        if k[1] == "bits":
            out[c]["bits"] = r
        elif k[1] == "arc":
            out[c].setdefault("arcs", {})[k[2]] = r
        else:
            out[c].setdefault("constraints", {})[k[2]] = r
    C.dump(rnd({"partial": True, "corners": out}, 4), os.path.join(a.out, "char.partial.json"))
    if "toggle" in d.benches and "toggle" in steps:
        for c in corners:
            out[c]["toggle"] = {}
            for k in sorted(set(d.fanout)):
                out[c]["toggle"][str(k)] = B.toggle_sweep(cell, c, ops[c], k, ex.map)
    ex.shutdown()
    msgs = []
    for c in corners:
        r = out[c]
        r["vce_max"] = B.merge_vce(r.get("bits", {}).get("vce_max", {}),
                                   *[x["vce_max"] for x in r.get("arcs", {}).values()],
                                   *[x["vce_max"] for x in r.get("toggle", {}).values()])
        msgs += checks_corner(cell, c, r)
    res["corners"] = out
    res["checks"] = msgs
    res["wall_s"] = round(time.time() - t_start) if old is None else old.get("wall_s")  # the full run's
    C.dump(rnd(res, 4), os.path.join(a.out, "char.json"))
    summary(cell, res)
    for m in msgs:
        print(m["text"])
    print(f"char full {d.cell}: {res['wall_s']} s wall, results in {os.path.join(a.out, 'char.json')}")
    return 3 if msgs else 0


def summary(cell, res):
    for c, r in res["corners"].items():
        op = r["op"]
        s = f"char {res['cell']} {c}: VDD {op['vdd']:.2f} V, I {op['idd_ma']:.3f} mA static"
        if "bits" in r:
            b = r["bits"]
            s += (f", I {b['idd_ma']:.3f} mA mean (bit pattern), swings "
                  + " ".join(f"{k} {v * 1e3:.0f}" for k, v in b["swing_v"].items())
                  + f" mV, bits {b['samples'] - b['differing']}/{b['samples']} equal")
        if "dc_r_ohm" in op:
            s += ", R " + " ".join(f"{p} {v:.2f} ohm" for p, v in op["dc_r_ohm"].items())
        if op["cin_ff"]:
            s += ", Cin " + " ".join(f"{p} {v:.2f}" for p, v in op["cin_ff"].items()) + " fF"
        if "bias" in op:
            s += f", VB {op['bias']['vb'][1]:.3f} V, tail per finger {min(min(x) for x in op['bias']['tail_ua']):.1f}" \
                 f"-{max(max(x) for x in op['bias']['tail_ua']):.1f} uA"
        if r.get("vce_max"):
            dev, v = B.worst_device(r["vce_max"])
            s += f", Vce max {v:.3f} V ({dev})"
        for k, t in r.get("toggle", {}).items():
            s += f", toggle FO{k} {t['f_max_ghz']} GHz" + (f" ({t['data_rate_gbps']} Gb/s)" if "data_rate_gbps" in t else "")
        for k, t in r.get("constraints", {}).items():
            if "tests" in t:   # CI: the bracketing offsets, passed (+) or failed (-)
                s += f", {k} " + " ".join(f"{'+' if ok else '-'}{x:g}{'r' if v else 'f'}" for x, v, ok in t["tests"])
            else:
                s += f", {k} {t['rise']}/{t['fall']} ps"
        print(s)


# ---------------------------------------------------------------- CI subset
def constraint_tests(cell, corner):
    """The two data offsets per direction that bracket a stored setup/hold constraint (cells/x/char.json): half a
    scan step above it the capture must pass, one and a half steps below it fail. {which: [(offset, v)]}."""
    import json
    step = B.SCAN_PS[1] - B.SCAN_PS[0]
    stored = json.load(open(os.path.join(C.ROOT, "cells", cell.name, "char.json")))["corners"][corner]
    out = {}
    for which in ("setup", "hold"):
        c = stored.get("constraints", {}).get(which, {})
        tests = []
        for v, key in ((1, "rise"), (0, "fall")):
            if c.get(key) is not None:
                tests += [(c[key] + step / 2, v), (c[key] - 1.5 * step, v)]
        if tests:
            out[which] = tests
    return out


def cmd_ci(a):
    t_start = time.time()
    cell = B.Cell(a)
    dut = cell.prep(a.damage, merge=True)   # identical parallel fingers as one device with m (the same circuit; 3-10x faster)
    d = cell.desc
    corners = a.corners
    # the Liberty re-simulation (libverify.py): every corner, every arc, the constraints; not for damaged runs
    lib_corners = [] if (a.damage or a.bits_only) else list(C.CORNER_ORDER)
    op_corners = [c for c in C.CORNER_ORDER if c in corners or c in lib_corners]
    ex = pool(a.jobs)
    if a.op_from:   # a damaged netlist's bits run: the levels, input capacitances (loads) of the undamaged CI run
        import json
        prev = json.load(open(a.op_from))["corners"]
        ops = {c: prev[c]["op"] for c in corners}
    else:
        ops = dict(zip(op_corners, ex.map(lambda c: corner_op(cell, c, ac=False), op_corners)))
    out = {c: {"op": ops[c]} for c in ops}
    futs = {}
    tag = "ci_bits" + (f"_{a.damage}" if a.damage else "")
    if "logic" in d.benches:
        for c in corners:
            futs[(c, "bits")] = ex.submit(B.bits_bench, cell, c, ops[c], dut, tag)
        arcs = B.arcs_of(cell) if lib_corners else []
        loads = [B.LOADS_FF[j] for j in B.CI_LOADS]
        for c in lib_corners:   # every input transition at the CI loads, the same deck as the full run's
            for arc in arcs:
                futs[(c, "arc", arc["id"])] = ex.submit(B.arc_bench, cell, c, ops[c], arc, None, loads,
                                                         f"ci_arc_{arc['id']}")
            if d.seq():
                for which, tests in constraint_tests(cell, c).items():
                    futs[(c, "cons", which)] = ex.submit(B.constraint_bench, cell, c, ops[c], which, tests,
                                                          f"ci_{which}")
        arc_of = {arc["id"]: arc for arc in arcs}
        if lib_corners and not d.seq():   # the Verilog model's truth table (Icarus), for the Liberty functions
            import verilog
            ins, table = verilog.truth_table(cell.a.model, d, os.path.join(a.out, "truth"))
            truth = {"inputs": ins, "rows": [[list(k), v] for k, v in sorted(table.items())]}
    for k, f in futs.items():
        r = f.result()
        if k[1] == "bits":
            out[k[0]]["bits"] = r
            out[k[0]]["vce_max"] = r["vce_max"]
        elif k[1] == "arc":
            out[k[0]].setdefault("arcs", {})[k[2]] = {"arc": arc_of[k[2]], "result": r}
        else:
            out[k[0]].setdefault("constraints", {})[k[2]] = r
    ex.shutdown()
    msgs = []
    for c in corners:
        msgs += checks_corner(cell, c, out[c])
    # a failed figure that UNMET.md lists for this cell and corner, measured within 3 % of the listed value, is
    # reported as known, not failed again: the list is the gate of such figures (make release); a failure it
    # does not list, or one that got worse, fails here
    if not a.strict:
        import unmet
        known = unmet.listed(os.path.join(C.ROOT, "UNMET.md"))
        kept = []
        for m in msgs:
            key = (m["figure"], d.cell, m["corner"]) if isinstance(m, dict) else None
            if key in known and unmet.covers(known[key], m["measured"], cell.budget["unmet_cover_tolerance"]):
                print(f"KNOWN (listed in UNMET.md as {known[key]}): {m['text']}")
            else:
                kept.append(m)
        msgs = kept
    # the conditions every run of this CI process actually ran at (the decks' corner libraries and supply, the
    # temperature ngspice reported) and the VB the levels run measured: the Liberty headers are held to them
    for c, cond in cell.run_conditions().items():
        if c in out:
            out[c]["conditions"] = dict(cond, vb_v=out[c]["op"].get("vb"))
    res = {"cell": d.cell, "corners": out, "wall_s": round(time.time() - t_start)}
    if "logic" in d.benches and lib_corners and not d.seq():
        res["truth"] = truth
    C.dump(rnd(res, 5), os.path.join(a.out, "ci.json" if not a.damage else f"ci_{a.damage}.json"))
    if lib_corners:
        import libverify
        msgs += libverify.verify([res], a.lib, cell.budget["liberty_resim_tolerance"])
        msgs += libverify.verify_stored(res, libverify.stored_results(d.cell), cell.budget["liberty_resim_tolerance"])
    summary(cell, {"cell": d.cell, "corners": out})
    for m in msgs:
        print(m if isinstance(m, str) else m["text"])
    print(f"char ci {d.cell}: {res['wall_s']} s wall")
    return 3 if msgs else 0


def cmd_bitscheck(a):
    """The ngspice bits of a CI run (--ci) against a Verilog model (--model): every sampled bit must agree."""
    import json
    import verilog
    ci = json.load(open(a.ci))
    cell = B.Cell(a)
    events, samples, init = B.pattern(cell)
    vbits = verilog.run(a.model, cell.desc, [(t0 + B.SRC_RAMP / 2, p, v) for t0, p, v in events], samples,
                        os.path.join(a.out, "bitscheck_verilog"), init)
    msgs = []
    for c, r in ci["corners"].items():
        if "bits" not in r:   # a corner CI runs for the Liberty check only
            continue
        sp = r["bits"]["spice"]
        bad = [i for i, (x, y) in enumerate(zip(sp, vbits)) if x != y]
        print(f"bitscheck {c}: {len(sp) - len(bad)} of {len(sp)} sampled bits of ngspice equal {a.model}")
        if bad:
            msgs.append(f"FAIL bits {c}: {len(bad)} of {len(sp)} sampled bits differ from {a.model}")
    for m in msgs:
        print(m)
    return 3 if msgs else 0


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cmd", choices=["full", "ci", "bitscheck"])
    ap.add_argument("--desc")
    ap.add_argument("--cdl")
    ap.add_argument("--pex")
    ap.add_argument("--model")
    ap.add_argument("--lef")
    ap.add_argument("--sizes")
    ap.add_argument("--budget")
    ap.add_argument("--spiceinit")
    ap.add_argument("--out")
    ap.add_argument("--lib", default="lib")
    ap.add_argument("--ci", help="bitscheck: the CI run's ci.json")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--corners", nargs="*", default=None)
    ap.add_argument("--damage", choices=["halve-rl", "swap-inputs"], default=None)
    ap.add_argument("--bits-only", action="store_true")
    ap.add_argument("--op-from", default=None, help="ci: take the operating point (levels, input C) from this ci.json")
    ap.add_argument("--strict", action="store_true", help="ci: fail on every failed figure, listed in UNMET.md or not")
    ap.add_argument("--steps", nargs="*", default=list(STEPS), help="full: steps to run (others from char.json)")
    ap.add_argument("--slots", type=int, default=None, help="bit-pattern slots (damage runs: fewer)")
    a = ap.parse_args()
    if a.slots:
        B.N_SLOTS = a.slots
    if a.cmd == "bitscheck":
        return cmd_bitscheck(a)
    if a.corners is None:
        a.corners = list(C.CORNER_ORDER) if a.cmd == "full" else ["typ", "slow"]
    try:
        return {"full": cmd_full, "ci": cmd_ci}[a.cmd](a)
    except C.DescError as e:
        print(f"char: {e}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
