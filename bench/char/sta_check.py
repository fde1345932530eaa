#!/usr/bin/env python3
"""OpenSTA reads each Liberty corner without a warning and times a small netlist that uses every cell in it, inside
the range its tables cover.

  sta_check.py --lib LIBDIR --out DIR [--sta sta] [--damage overload|slew]
The netlist (DIR/sta_top.v) is generated from the cell descriptions: the logic cells in a chain, each twice (each one's
first data pair from the previous one's first output pair, the first from input ports), every clock pair from the
ports ck/ckn, every cell without logic (termination, bias) hung on the last output pair (or on input ports). A pin is
fed from the previous output only where the net's load (the Liberty pin capacitances, largest over the corners)
stays within the driving pin's max_capacitance (smallest over the corners); else from input ports (issue 27:
rg_bufo50_1's input is larger than any output's max_capacitance at slow).
Exit 1 on any warning or error, when no path is reported, or on any max_slew / max_capacitance violation
(`report_check_types -max_slew -max_capacitance -violators`: a cell used beyond its tables).
Damaged copies (--damage), each must fail on its violation: 'overload' hangs copies of the cell with the largest
input capacitance on the first output until its net's load passes the driver's max_capacitance; 'slew' drives the
input ports with twice the largest max_transition of the files.
The printed data arrival (max, min): the largest arrival among the reports of `report_checks -path_delay max` and
the smallest among those of `-path_delay min`, each read from its own report (its "Path Type:" line), one report per
path group (arrivals()).
  sta_check.py --selftest LOG MAX MIN   arrivals() of a saved OpenSTA log must give MAX and MIN, and the same with its
                                        reports in reverse order (a reader that goes by position is caught)
  sta_check.py --case TCL --out DIR     a shared case's OpenSTA script (../shared/cases/c-lim1/beyond.tcl: one cell
        driven by set_input_transition and loaded by set_load past its tables), run from the project's root: OpenSTA
        must report a max_slew violation on every cell input pin whose port transition passes the pin's
        max_transition and a max_capacitance violation on every output pin whose port load passes its
        max_capacitance (limits read from the Liberty file the script reads), and nothing else. Its damaged copy:
        the same script on that Liberty file with the limit attributes (liberty.LIMIT_ATTRS) removed must fail.
"""
import argparse
import glob
import json
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402


def netlist(cells, cap=None, maxcap=None, overload=False):
    """cap(cell, pin): the pin's input capacitance (fF); maxcap(cell, pin): an output pin's max_capacitance (fF, None:
    no limit). overload: the damaged copy (see the module text)."""
    cap = cap or (lambda c, p: 0.0)
    maxcap = maxcap or (lambda c, p: None)
    ins, outs, wires, L = ["ck", "ckn"], [], [], []
    prev = None
    load, driver = {}, {}   # net -> load (fF); net -> (cell, pin) driving it
    k = 0
    used_clock = False

    def fits(d, pos, neg, nets):
        for pin, net in zip((pos, neg), nets):
            lim = maxcap(*driver[net]) if net in driver else None
            if lim is not None and load.get(net, 0.0) + cap(d.cell, pin) > lim:
                return False
        return True
    logic = [c for c in cells if "logic" in c.benches]
    for d in logic + logic + [c for c in cells if "logic" not in c.benches]:   # each logic cell twice in the chain
        conn = {}
        for pos, neg, dr, _ in d.inputs():
            if d.seq() and pos == d.clock:
                conn[pos], conn[neg] = "ck", "ckn"
                used_clock = True
            elif (prev is not None and (pos == d.inputs()[0][0] or pos == (d.data_inputs() or d.inputs())[0][0])
                  and fits(d, pos, neg, prev)):
                conn[pos], conn[neg] = prev
            else:
                conn[pos], conn[neg] = f"u{k}_{pos.lower()}", f"u{k}_{neg.lower()}"
                ins += [conn[pos], conn[neg]]
            for pin in (pos, neg):
                load[conn[pin]] = load.get(conn[pin], 0.0) + cap(d.cell, pin)
        for pos, neg, dr, _ in d.outputs():
            conn[pos], conn[neg] = f"u{k}_{pos.lower()}", f"u{k}_{neg.lower()}"
            wires += [conn[pos], conn[neg]]
            driver[conn[pos]], driver[conn[neg]] = (d.cell, pos), (d.cell, neg)
        if d.outputs():
            prev = (conn[d.outputs()[0][0]], conn[d.outputs()[0][1]])
        L.append(f"  {d.cell} u{k} (" + ", ".join(f".{p}({n})" for p, n in conn.items()) + ");")
        k += 1
    if overload and logic:
        # the damaged copy: the first output pair of u0 also drives copies of the cell with the largest input
        # capacitance (its first input pair) until the net's load passes the driver's max_capacitance
        net = next(n for n in driver if n.startswith("u0_"))
        lim = maxcap(*driver[net])
        big = max(logic, key=lambda c: cap(c.cell, c.inputs()[0][0]))
        bp, bn = big.inputs()[0][0], big.inputs()[0][1]
        pair = (net, next(n for n in driver if n.startswith("u0_") and n != net))
        while lim is not None and load[net] <= lim:
            conn = {bp: pair[0], bn: pair[1]}
            for pos, neg, _, _ in big.inputs()[1:]:
                if big.seq() and pos == big.clock:
                    conn[pos], conn[neg] = "ck", "ckn"
                    used_clock = True
                else:
                    conn[pos], conn[neg] = f"u{k}_{pos.lower()}", f"u{k}_{neg.lower()}"
                    ins += [conn[pos], conn[neg]]
            for pos, neg, _, _ in big.outputs():
                conn[pos], conn[neg] = f"u{k}_{pos.lower()}", f"u{k}_{neg.lower()}"
                wires += [conn[pos], conn[neg]]
            load[net] += cap(big.cell, bp)
            L.append(f"  {big.cell} u{k} (" + ", ".join(f".{p}({n})" for p, n in conn.items()) + ");")
            k += 1
    if prev:
        outs += ["out_p", "out_n"]
        L += [f"  assign out_p = {prev[0]};", f"  assign out_n = {prev[1]};"]
    if not used_clock:
        ins = ins[2:]
    ports = ins + outs
    head = [f"module sta_top ({', '.join(ports)});"] + [f"  input {p};" for p in ins] + \
           [f"  output {p};" for p in outs] + [f"  wire {w};" for w in wires if w not in ports]
    return "\n".join(head + L + ["endmodule", ""]), used_clock


def reports(log):
    """The path reports of an OpenSTA log, each as its text (from one 'Startpoint:' to the next)."""
    parts = re.split(r"^(?=Startpoint: )", log, flags=re.M)
    return [p for p in parts if p.startswith("Startpoint: ")]


def arrivals(log):
    """{'max': [...], 'min': [...]}: the data arrival time of each path report, by its own 'Path Type:' line (the
    first 'data arrival time' line of a report is the arrival; the later, negated one is the slack sum's)."""
    out = {"max": [], "min": []}
    for rep in reports(log):
        typ = re.search(r"^Path Type: (max|min)\s*$", rep, re.M)
        arr = re.search(r"^\s*(-?\d+\.\d+)\s+data arrival time", rep, re.M)
        if not typ or not arr:
            raise SystemExit(f"sta_check: a path report without its Path Type or data arrival line:\n{rep[:400]}")
        out[typ.group(1)].append(float(arr.group(1)))
    return out


def arrival_pair(log):
    """(longest arrival of the max reports, shortest of the min reports), '-' where there is none."""
    a = arrivals(log)
    return (f"{max(a['max']):.2f}" if a["max"] else "-", f"{min(a['min']):.2f}" if a["min"] else "-")


def selftest(path, want_max, want_min):
    log = open(path).read()
    head, reps = re.split(r"^(?=Startpoint: )", log, maxsplit=1, flags=re.M)[0], reports(log)
    bad = 0
    for name, text in (("as saved", log), ("reports reversed", head + "".join(reversed(reps)))):
        got = arrival_pair(text)
        ok = got == (want_max, want_min)
        bad += not ok
        print(f"sta-check selftest ({name}): {path}: data arrival (max, min) {', '.join(got)} ps, the log's own "
              f"reports say {want_max}, {want_min}: {'right' if ok else 'WRONG'}")
    return 1 if bad else 0


def violations(log):
    """[(check, pin, limit, value)] of the `report_check_types -violators` sections of an OpenSTA log."""
    out, section = [], None
    for ln in log.splitlines():
        m = re.match(r"^(max slew|max capacitance|max fanout|min slew|min capacitance)\s*$", ln)
        if m:
            section = m.group(1)
            continue
        m = re.match(r"^(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \(VIOLATED\)", ln)
        if m and section:
            out.append((section, m.group(1), float(m.group(2)), float(m.group(3))))
    return out


def pin_limits(libdir):
    """(cap(cell, pin): largest pin capacitance over the corners' files, maxcap(cell, pin): smallest max_capacitance,
    largest max_transition of any pin of any file) from the Liberty files."""
    import liberty
    caps, mcaps, mtr = {}, {}, []
    for corner in C.CORNER_ORDER:
        lib = liberty.parse(os.path.join(libdir, f"rulegrid_{corner}.lib"))
        for cg in (g for g in lib["groups"] if g["type"] == "cell"):
            for pg in (g for g in cg["groups"] if g["type"] == "pin"):
                key = (cg["args"][0], pg["args"][0])
                if "capacitance" in pg["attrs"]:
                    caps[key] = max(caps.get(key, 0.0), float(pg["attrs"]["capacitance"]))
                if "max_capacitance" in pg["attrs"]:
                    mcaps[key] = min(mcaps.get(key, float("inf")), float(pg["attrs"]["max_capacitance"]))
                if "max_transition" in pg["attrs"]:
                    mtr.append(float(pg["attrs"]["max_transition"]))
        if "default_max_transition" in lib["attrs"]:
            mtr.append(float(lib["attrs"]["default_max_transition"]))
    return (lambda c, p: caps.get((c, p), 0.0)), (lambda c, p: mcaps.get((c, p))), max(mtr, default=None)


def case_expect(tcl_text, verilog_text, lib):
    """{(check, pin): (limit, value)} a case script must make OpenSTA report: every instance pin on a port the
    script drives with set_input_transition past the pin's max_transition, on a port it loads with set_load past
    the pin's max_capacitance."""
    def ports(arg):
        return re.findall(r"[\w\[\]]+", re.sub(r"\[get_ports\s*\{?([^}\]]*)\}?\]", r"\1", arg))
    trans = {p: float(v) for v, arg in re.findall(r"^set_input_transition\s+([\d.]+)\s+(.*)$", tcl_text, re.M)
             for p in ports(arg)}
    loads = {p: float(v) for v, arg in re.findall(r"^set_load\s+([\d.]+)\s+(.*)$", tcl_text, re.M) for p in ports(arg)}
    cells = {g["args"][0]: {pg["args"][0]: pg["attrs"] for pg in g["groups"] if pg["type"] == "pin"}
             for g in lib["groups"] if g["type"] == "cell"}
    want = {}
    for cell, inst, body in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\);", verilog_text, re.M | re.S):
        if cell not in cells:
            continue
        for pin, net in re.findall(r"\.(\w+)\(\s*(\w+)\s*\)", body):
            at = cells[cell].get(pin, {})
            if net in trans and at.get("direction") == "input" and "max_transition" in at \
                    and trans[net] > float(at["max_transition"]):
                want[("max slew", f"{inst}/{pin}")] = (float(at["max_transition"]), trans[net])
            if net in loads and at.get("direction") == "output" and "max_capacitance" in at \
                    and loads[net] > float(at["max_capacitance"]):
                want[("max capacitance", f"{inst}/{pin}")] = (float(at["max_capacitance"]), loads[net])
    return trans, loads, want


def run_case(tcl, out, sta, lib_override=None):
    """Runs a case script from the project's root (its read_verilog file taken from the script's own folder; its
    read_liberty file replaced by lib_override for the damaged copy). Returns (log, expected, reported, liberty)."""
    import liberty
    text = open(tcl).read()
    libf = re.search(r"^read_liberty\s+(\S+)", text, re.M).group(1)
    vfile = os.path.join(os.path.dirname(os.path.abspath(tcl)),
                         os.path.basename(re.search(r"^read_verilog\s+(\S+)", text, re.M).group(1)))
    text = re.sub(r"^read_verilog\s+\S+", f"read_verilog {vfile}", text, flags=re.M)
    if lib_override:
        text = re.sub(r"^read_liberty\s+\S+", f"read_liberty {lib_override}", text, flags=re.M)
        libf = lib_override
    os.makedirs(out, exist_ok=True)
    t = os.path.join(out, os.path.basename(tcl))
    open(t, "w").write(text)
    p = subprocess.run([sta, "-no_init", "-exit", os.path.abspath(t)], capture_output=True, text=True, timeout=300,
                       cwd=C.ROOT)
    log = p.stdout + p.stderr
    open(os.path.join(out, "sta.log"), "w").write(log)
    lib = liberty.parse(os.path.join(C.ROOT, libf))
    trans, loads, want = case_expect(text, open(vfile).read(), lib)
    got = {(c, pin): (lim, val) for c, pin, lim, val in violations(log)}
    return log, want, got, libf, trans, loads


def judge(want, got, libf):
    """Failure lines: an expected violation OpenSTA did not report (or with other numbers), one it reported that
    was not expected, or nothing to expect at all."""
    bad = [] if want else [f"the script drives no pin past a limit of {libf}: nothing to flag"]
    for k, (lim, val) in sorted(want.items()):
        g = got.get(k)
        if g is None:
            bad.append(f"{k[0]} at {k[1]}: {val:g} past {lim:g}, OpenSTA reports NO violation")
        elif abs(g[0] - lim) > 1e-6 * lim or abs(g[1] - val) > 1e-6 * val:
            bad.append(f"{k[0]} at {k[1]}: OpenSTA reports {g[1]:g} against {g[0]:g}, the script and {libf} say "
                       f"{val:g} against {lim:g}")
    for k in sorted(set(got) - set(want)):
        bad.append(f"{k[0]} at {k[1]}: reported, not expected ({got[k][1]:g} against {got[k][0]:g})")
    return bad


def case(tcl, out, sta):
    """--case: the script must give exactly the expected violations (limits of the Liberty file it reads, which
    must lie inside its tables); on that file with the limits removed (the file before issue 27), OpenSTA must
    report none of them, and the same judgement must fail."""
    import liberty
    name = os.path.basename(tcl)
    log, want, got, libf, trans, loads = run_case(tcl, out, sta)
    arr = re.findall(r"^\s*[\d.]+\s+([\d.]+)\s+([\d.]+)\s+[\d.]+ [\^v] (\S+) \((\w+)\)", log, re.M)
    for slew, dl, pin, cell in arr:
        if cell not in ("in", "out"):
            print(f"sta-case {name}: {pin} ({cell}): delay {dl} ps, output slew {slew} ps (OpenSTA, read past the "
                  f"tables: input transitions {sorted(set(trans.values()))} ps, loads {sorted(set(loads.values()))} fF)")
    for (c, pin), (lim, val) in sorted(got.items()):
        print(f"sta-case {name}: OpenSTA reports {c} at {pin}: {val:g} past the limit {lim:g} of {libf}")
    bad = judge(want, got, libf)
    bad += [f"{libf}: {cell or 'library'}: {what}" for cell, what in
            liberty.limit_faults(liberty.parse(os.path.join(C.ROOT, libf)))]
    for b in bad:
        print(f"sta-case {name}: FAIL {b}")
    if bad:
        return 1
    print(f"sta-case {name}: OpenSTA flags every use past the tables of {libf} ({len(want)} violations: "
          + ", ".join(f"{k[1]} {k[0]}" for k in sorted(want)) + ")")
    # the damaged copy: the same file with its limits removed: OpenSTA times it unflagged, and the judgement with
    # the committed file's expectations must fail
    src = open(os.path.join(C.ROOT, libf)).read()
    dmg = re.sub(r"^\s*(" + "|".join(liberty.LIMIT_ATTRS) + r") : [^;]*;\n", "", src, flags=re.M)
    dpath = os.path.join(os.path.abspath(out), "damaged", os.path.basename(libf))
    os.makedirs(os.path.dirname(dpath), exist_ok=True)
    open(dpath, "w").write(dmg)
    _, _, dgot, _, _, _ = run_case(tcl, os.path.join(out, "damaged"), sta, dpath)
    dbad = judge(want, dgot, libf) if dmg != src else []
    if not dbad:
        print(f"sta-case {name}: FAIL the damaged copy ({libf} without its limits) was not told apart")
        return 1
    print(f"sta-case {name}: damaged copy ({libf} without {', '.join(liberty.LIMIT_ATTRS)}): {len(dgot)} "
          f"violations reported, caught ({dbad[0]})")
    return 0


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "--selftest":
        return selftest(*sys.argv[2:])
    if len(sys.argv) > 1 and sys.argv[1] == "--case":
        ap = argparse.ArgumentParser()
        ap.add_argument("--case", required=True)
        ap.add_argument("--out", required=True)
        ap.add_argument("--sta", default="sta")
        a = ap.parse_args()
        return case(a.case, a.out, a.sta)
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", default="lib")
    ap.add_argument("--out", required=True)
    ap.add_argument("--sta", default="sta")
    ap.add_argument("--damage", choices=["overload", "slew"], help="a damaged copy that must fail (module text)")
    ap.add_argument("--corners", nargs="*", default=C.CORNER_ORDER, help="the corners to time (default: every one)")
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    cells = [C.Desc(os.path.join(os.path.dirname(p), os.path.basename(os.path.dirname(p)) + ".desc"))
             for p in sorted(glob.glob(os.path.join(C.ROOT, "cells", "*", "char.json")))]
    cap, maxcap, max_tr = pin_limits(a.lib)
    text, clocked = netlist(cells, cap, maxcap, overload=a.damage == "overload")
    v = os.path.join(a.out, "sta_top.v")
    open(v, "w").write(text)
    bad = 0
    for corner in a.corners:
        lib = os.path.abspath(os.path.join(a.lib, f"rulegrid_{corner}.lib"))
        tcl = [f"read_liberty {lib}", f"read_verilog {os.path.abspath(v)}", "link_design sta_top"]
        if clocked:
            tcl += ["create_clock -name ck -period 100 [get_ports ck]",
                    "create_clock -name ckn -period 100 -waveform {50 100} [get_ports ckn]",
                    "set_input_delay 0 -clock ck [delete_from_list [all_inputs] [get_ports {ck ckn}]]",
                    "set_output_delay 0 -clock ck [all_outputs]"]
        else:
            tcl += ["set_input_delay 0 [all_inputs]", "set_output_delay 0 [all_outputs]"]
        if a.damage == "slew" and max_tr is not None:
            tcl.append(f"set_input_transition {2 * max_tr:g} [delete_from_list [all_inputs] [get_ports {{ck ckn}}]]")
        tcl += ["report_checks -path_delay max -fields {slew cap input_pins} -digits 2",
                "report_checks -path_delay min -digits 2",
                "report_check_types -max_slew -max_capacitance -violators", "exit"]
        t = os.path.join(a.out, f"sta_{corner}.tcl")
        open(t, "w").write("\n".join(tcl) + "\n")
        p = subprocess.run([a.sta, "-no_init", "-exit", t], capture_output=True, text=True, timeout=300)
        log = p.stdout + p.stderr
        open(os.path.join(a.out, f"sta_{corner}.log"), "w").write(log)
        warn = [ln for ln in log.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)]
        viol = violations(log)
        ok = p.returncode == 0 and not warn and "slack" in log and not viol
        amax, amin = arrival_pair(log) if "slack" in log else ("-", "-")
        print(f"sta {corner}: {os.path.relpath(lib, C.ROOT)} read {'without' if not warn else 'WITH'} warnings, "
              f"{len(cells)} cells timed, data arrival (max, min) {amax}, {amin} ps, "
              f"{len(viol)} max_slew / max_capacitance violations" + ("" if ok else " -- FAILED"))
        for ln in warn[:10]:
            print("  " + ln)
        for check, pin, lim, val in viol[:10]:
            print(f"  VIOLATED {check}: {pin} {val:g} past its limit {lim:g} (the cell used beyond its tables)")
        if not ok:
            bad += 1
            if "slack" not in log:
                print("  no path reported:\n" + log[-1500:])
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
