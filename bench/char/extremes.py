#!/usr/bin/env python3
"""Every judged or reported extreme on unequal inputs, in both orders (issue 28).

  extremes.py check    --cases tests/cases/extremes/cases.json --budget build/sizing/budget.csv
  extremes.py selftest --cases tests/cases/extremes/cases.json --budget build/sizing/budget.csv

check: each case of the file goes, as listed and reversed, through the production function it names (the worst HBT
Vce of the macro runs, an HBT's largest Vce over a transient, over the runs and over the devices of a cell, the
setup/hold of a scan and its re-simulated bracket, the highest passing rate of a sweep, the swing, the Liberty
check's largest deviation), judged where a verdict exists by the production judge (prbs/macro_spice.py judge_vce,
char.py checks_corner, libverify.Report) against the limit of budget.csv; the value, the verdict and the element
named must be the expected ones. Then every caller listed under 'calls' must call its function (a caller that takes
the extreme on its own is not held by these cases).
selftest: the damaged copies. For each reduction, a copy of the function's own source with the two texts of its
'twin' exchanged (max( and min(; the swing's mean(high and mean(low) stands in for it (every caller in its module
sees the copy) and the check must fail on a case of that reduction; and for each listed call, a copy of the
caller's source without that call must be found out. Exit 0 when every damaged copy is caught.
One line per reduction; exit 1 on any wrong case.
"""
import argparse
import ast
import json
import os
import re
import sys
import textwrap
import types

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "prbs"))
import benches as B  # noqa: E402
import char  # noqa: E402
import common as C  # noqa: E402
import libverify  # noqa: E402
import macro_spice  # noqa: E402

MODULES = {"prbs/macro_spice.py": macro_spice, "bench/char/benches.py": B, "bench/char/libverify.py": libverify,
           "bench/char/char.py": char}
EPS = 1e-9


class Values:
    """Case values: a number, None, or an expression over the names of budget.csv (the technology table)."""
    def __init__(self, budget):
        self.budget = budget

    def __call__(self, x):
        if isinstance(x, str):
            return float(eval(x, {"__builtins__": {}}, dict(self.budget)))
        if isinstance(x, list):
            return [self(v) for v in x]
        if isinstance(x, dict):
            return {k: self(v) for k, v in x.items()}
        return x


def near(a, b):
    if a is None or b is None:
        return a is b
    if isinstance(a, (list, tuple)):
        return len(a) == len(b) and all(near(x, y) for x, y in zip(a, b))
    if isinstance(a, dict):
        return sorted(a) == sorted(b) and all(near(a[k], b[k]) for k in a)
    if isinstance(a, str) or isinstance(b, str):
        return a == b
    return abs(a - b) <= EPS * max(1.0, abs(b))


def char_verdict(budget, r):
    """The failure texts of char.py's own judge (checks_corner) on one corner's results r."""
    cell = types.SimpleNamespace(desc=None, budget=budget)
    return [m["text"] for m in char.checks_corner(cell, "typ", r)]


def vce_verdict(budget, vm, names, verdict, wrong):
    fails = char_verdict(budget, {"vce_max": vm})
    got = "FAIL" if fails else "PASS"
    if got != verdict:
        wrong.append(f"verdict {got}, expected {verdict}" + (f" ({fails[0]})" if fails else ""))
    elif fails and not any(f" {names} Vce max {vm[names]:.3f} V" in t for t in fails):
        wrong.append(f"the failure does not name {names} at {vm[names]:.3f} V: {fails[0]}")


# Each kind: run(case, inputs in one order, values, budget) -> (what it gave, [what is wrong])
def run_macro_vce(case, inp, val, budget):
    log = "".join(f"VCE {n} {val(v):.6g}\nnote: some other line\n" for n, v in inp)
    worst, fail = macro_spice.judge_vce(macro_spice.read_vces(log), budget["vce_limit"])
    exp = case["expect"]
    wrong = []
    want = (val(exp["worst"][1]), exp["worst"][0])
    if not (worst[1] == want[1] and near(worst[0], want[0])):
        wrong.append(f"worst {worst[1]} {worst[0]:.3f} V, expected {want[1]} {want[0]:.3f} V")
    got = "FAIL" if fail else "PASS"
    if got != exp["verdict"]:
        wrong.append(f"verdict {got}, expected {exp['verdict']}")
    elif fail and f"{want[1]} reaches {want[0]:.3f} V" not in fail:
        wrong.append(f"the failure does not name {want[1]} at {want[0]:.3f} V: {fail}")
    return f"worst {worst[1]} {worst[0]:.3f} V {got}", wrong


def run_vce_over_time(case, inp, val, budget):
    w = {"time": [float(i) for i in range(len(inp))]}
    for k in inp[0]:
        w[f"v({k})"] = [val(s[k]) for s in inp]
    vce = [(dev, f"v({c})" if c else None, f"v({e})" if e else None) for dev, (c, e) in case["devices"].items()]
    vm = B.vce_max(w, vce)
    exp = case["expect"]
    wrong = [] if near(vm, val(exp["vce"])) else [f"Vce {vm}, expected {val(exp['vce'])}"]
    vce_verdict(budget, vm, exp["names"], exp["verdict"], wrong)
    return " ".join(f"{k} {v:.3f}" for k, v in vm.items()), wrong


def run_vce_over_runs(case, inp, val, budget):
    vm = B.merge_vce(*[val(d) for d in inp])
    exp = case["expect"]
    wrong = [] if near(vm, val(exp["vce"])) else [f"Vce {vm}, expected {val(exp['vce'])}"]
    vce_verdict(budget, vm, exp["names"], exp["verdict"], wrong)
    return " ".join(f"{k} {v:.3f}" for k, v in sorted(vm.items())), wrong


def run_vce_over_devices(case, inp, val, budget):
    vm = {n: val(v) for n, v in inp}
    dev, v = B.worst_device(vm)
    exp = case["expect"]
    want = (exp["worst"][0], val(exp["worst"][1]))
    wrong = [] if dev == want[0] and near(v, want[1]) else [f"worst {dev} {v:.3f}, expected {want[0]} {want[1]:.3f}"]
    vce_verdict(budget, vm, want[0], exp["verdict"], wrong)
    return f"worst {dev} {v:.3f} V", wrong


def run_settle(case, inp, val, budget):
    got = B.settled_from([(val(s), ok) for s, ok in inp])
    want = val(case["expect"]["value"])
    return f"{got} ps", [] if near(got, want) else [f"{got}, expected {want}"]


def run_bracket(case, inp, val, budget):
    got = list(libverify.bracket([(val(s), ok) for s, ok in inp]))
    want = val(case["expect"]["value"])
    return f"({got[0]}, {got[1]}) ps", [] if near(got, want) else [f"{got}, expected {want}"]


def run_rate_bounds(case, inp, val, budget):
    got = list(B.pass_bounds({val(f): ok for f, ok in inp}))
    want = val(case["expect"]["value"])
    return f"highest passing {got[0]}, first failing {got[1]}", [] if near(got, want) else [f"{got}, expected {want}"]


def run_swing(case, inp, val, budget):
    a, b = [val(x) for x, _ in inp], [val(y) for _, y in inp]
    got = list(B.sample_swings(a, b))
    exp = case["expect"]
    want = val(exp["value"])
    wrong = [] if near(got, want) else [f"swings {[round(x * 1e3, 3) for x in got]} mV, expected "
                                        f"{[round(x * 1e3, 3) for x in want]} mV"]
    stated = budget["swing_hbt"]
    fails = char_verdict(budget, {"bits": {"stated_swing_v": stated, "differing": 0,
                                           "swing_v": {"Z": got[0], "ZN": got[1], "Z-ZN pp": got[2]}}})
    v = "FAIL" if fails else "PASS"
    if v != exp["verdict"]:
        wrong.append(f"verdict {v}, expected {exp['verdict']}")
    for n in exp.get("names", []):
        if not any(f"swing typ: {n} " in t for t in fails):
            wrong.append(f"no failure names {n}")
    return "swings " + " ".join(f"{x * 1e3:.1f}" for x in got) + f" mV {v}", wrong


def run_deviation(case, inp, val, budget):
    tol = budget["liberty_resim_tolerance"]
    rep = libverify.Report("cellx", "typ", "case.lib")
    for what, got, want in inp:
        rep.value(what, val(got), val(want), tol, "ps")
    exp = case["expect"]
    wrong = []
    failed = sorted(w for w, _, _ in inp if any(f": {w}: " in m for m in rep.msgs))
    if failed != sorted(exp["fails"]) or len(rep.msgs) != len(exp["fails"]):
        wrong.append(f"failed {failed}, expected {sorted(exp['fails'])}")
    dev, what = rep.worst
    if what != exp["worst"][0] or not near(dev, val(exp["worst"][1])):
        wrong.append(f"largest deviation {dev * 100:.2f} % ({what}), expected {val(exp['worst'][1]) * 100:.2f} % "
                     f"({exp['worst'][0]})")
    return f"largest deviation {dev * 100:.1f} % ({what}), {len(rep.msgs)} outside", wrong


KINDS = {"macro_vce": run_macro_vce, "vce_over_time": run_vce_over_time, "vce_over_runs": run_vce_over_runs,
         "vce_over_devices": run_vce_over_devices, "settle": run_settle, "bracket": run_bracket,
         "rate_bounds": run_rate_bounds, "swing": run_swing, "deviation": run_deviation}


def run_reduction(red, val, budget, say=print):
    """Every case of one reduction, as listed and reversed. Returns the wrong results [(case, order, text)]."""
    bad = []
    for case in red["cases"]:
        for order, inp in (("as listed", case["inputs"]), ("reversed", case["inputs"][::-1])):
            try:
                got, wrong = KINDS[red["kind"]](case, inp, val, budget)
            except Exception as e:   # a damaged reduction may also raise
                got, wrong = "raised", [f"{type(e).__name__}: {e}"]
            bad += [(case["name"], order, w) for w in wrong]
            say(f"  {case['name']} ({order}): {got}" + (f" -- WRONG: {'; '.join(wrong)}" if wrong else ""))
    return bad


# ---------------------------------------------------------------- the calls
def function_node(tree, qual):
    """The def of qual ('f' or 'Class.f') in a parsed module."""
    body = tree.body
    node = None
    for part in qual.split("."):
        node = next((n for n in body if isinstance(n, (ast.FunctionDef, ast.ClassDef)) and n.name == part), None)
        if node is None:
            return None
        body = node.body
    return node


def calls(src, caller, callee):
    """True when the def of caller in the source src calls callee (by name or as an attribute: B.callee)."""
    node = function_node(ast.parse(src), caller)
    if node is None:
        return None
    return any(isinstance(n, ast.Call) and ((isinstance(n.func, ast.Name) and n.func.id == callee) or
                                            (isinstance(n.func, ast.Attribute) and n.func.attr == callee))
               for n in ast.walk(node))


def check_calls(spec, sources, say=print):
    bad = []
    for path, caller, callee in spec["calls"]:
        ok = calls(sources[path], caller, callee)
        if not ok:
            bad.append((path, caller, callee))
            say(f"extremes calls: {path} {caller} " + ("is missing" if ok is None else f"does not call {callee}: "
                "whatever extreme it takes is not the one the cases hold"))
    return bad


def unwired(src, caller, callee):
    """A copy of src whose caller calls something else instead of callee."""
    node = function_node(ast.parse(src), caller)
    lines = src.splitlines(keepends=True)
    a, b = node.lineno - 1, node.end_lineno
    seg = re.sub(rf"\b{callee}\(", "its_own_extreme(", "".join(lines[a:b]))
    return "".join(lines[:a]) + seg + "".join(lines[b:])


# ---------------------------------------------------------------- damaged copies: min and max exchanged
def twin_source(path, name, pair):
    """The source of function name in path with the two pieces of text of pair exchanged wherever they do not
    continue a name ('max(' and 'min(', not 'vce_max('), dedented; None when it holds neither."""
    src = open(os.path.join(ROOT, path)).read()
    node = function_node(ast.parse(src), name)
    text = textwrap.dedent("".join(src.splitlines(keepends=True)[node.lineno - 1:node.end_lineno]))
    x, y = pair
    out = re.sub(rf"(?<!\w)({re.escape(x)}|{re.escape(y)})", lambda m: y if m.group(1) == x else x, text)
    return None if out == text else out


def with_twin(red, fn):
    """Run fn() with red's function replaced by its twin in its module (its callers there look it up by name)."""
    mod = MODULES[red["module"]]
    orig = getattr(mod, red["function"])
    src = twin_source(red["module"], red["function"], red["twin"])
    if src is None:
        return None
    ns = dict(mod.__dict__)
    exec(compile(src, f"<twin of {red['function']}>", "exec"), ns)
    setattr(mod, red["function"], ns[red["function"]])
    try:
        return fn()
    finally:
        setattr(mod, red["function"], orig)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cmd", choices=["check", "selftest"])
    ap.add_argument("--cases", required=True)
    ap.add_argument("--budget", required=True)
    a = ap.parse_args()
    spec = json.load(open(a.cases))
    budget = C.read_budget(a.budget)
    val = Values(budget)
    sources = {p: open(os.path.join(ROOT, p)).read() for p in sorted({c[0] for c in spec["calls"]})}
    if a.cmd == "check":
        nbad = 0
        for red in spec["reductions"]:
            lines = []
            bad = run_reduction(red, val, budget, say=lines.append)
            nbad += len(bad)
            n = len(red["cases"])
            print(f"extremes {red['module']} {red['function']}: {n} case{'s' if n > 1 else ''} x 2 orders "
                  + ("right" if not bad else f"-- {len(bad)} WRONG") + f" ({red['id']})")
            for ln in lines:
                print(ln)
        unw = check_calls(spec, sources)
        nbad += len(unw)
        print(f"extremes calls: {len(spec['calls']) - len(unw)} of {len(spec['calls'])} production callers call the "
              f"functions held here")
        print("extremes-check: " + ("PASS" if not nbad else f"FAIL ({nbad} wrong)"))
        return 1 if nbad else 0
    # selftest
    missed = 0
    for red in spec["reductions"]:
        bad = with_twin(red, lambda: run_reduction(red, val, budget, say=lambda s: None))
        if bad is None:
            missed += 1
            print(f"extremes selftest {red['function']}: its source holds neither {red['twin'][0]} nor "
                  f"{red['twin'][1]}: no twin to catch")
        elif not bad:
            missed += 1
            print(f"extremes selftest {red['function']}: {red['twin'][0]} and {red['twin'][1]} exchanged: NOT caught")
        else:
            print(f"extremes selftest {red['function']}: {red['twin'][0]} and {red['twin'][1]} exchanged: caught by "
                  f"{len(bad)} results, first '{bad[0][0]}' ({bad[0][1]}): {bad[0][2]}")
    unw = 0
    for path, caller, callee in spec["calls"]:
        dam = dict(sources)
        dam[path] = unwired(sources[path], caller, callee)
        if check_calls({"calls": [[path, caller, callee]]}, dam, say=lambda s: None):
            unw += 1
        else:
            missed += 1
            print(f"extremes selftest calls: {path} {caller} without its call of {callee}: NOT caught")
    print(f"extremes selftest calls: {unw} of {len(spec['calls'])} callers without their call caught")
    print("extremes selftest: " + ("every damaged copy caught" if not missed
                                   else f"{missed} damaged copies NOT caught"))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
