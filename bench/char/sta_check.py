#!/usr/bin/env python3
"""OpenSTA reads each Liberty corner without a warning and times a small netlist that uses every cell in it.

  sta_check.py --lib LIBDIR --out DIR [--sta sta]
The netlist (DIR/sta_top.v) is generated from the cell descriptions: the logic cells in a chain, each twice (each one's
first data pair from the previous one's first output pair, the first from input ports), every clock pair from the
ports ck/ckn, every cell without logic (termination, bias) hung on the last output pair (or on input ports).
Exit 1 on any warning or error, or when no path is reported.
The printed data arrival (max, min): the largest arrival among the reports of `report_checks -path_delay max` and
the smallest among those of `-path_delay min`, each read from its own report (its "Path Type:" line), one report per
path group (arrivals()).
  sta_check.py --selftest LOG MAX MIN   arrivals() of a saved OpenSTA log must give MAX and MIN, and the same with its
                                        reports in reverse order (a reader that goes by position is caught)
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


def netlist(cells):
    ins, outs, wires, L = ["ck", "ckn"], [], [], []
    prev = None
    k = 0
    used_clock = False
    logic = [c for c in cells if "logic" in c.benches]
    for d in logic + logic + [c for c in cells if "logic" not in c.benches]:   # each logic cell twice in the chain
        conn = {}
        for pos, neg, dr, _ in d.inputs():
            if d.seq() and pos == d.clock:
                conn[pos], conn[neg] = "ck", "ckn"
                used_clock = True
            elif prev is not None and pos == d.inputs()[0][0] or (prev is not None and pos == (
                    d.data_inputs() or d.inputs())[0][0]):
                conn[pos], conn[neg] = prev
            else:
                conn[pos], conn[neg] = f"u{k}_{pos.lower()}", f"u{k}_{neg.lower()}"
                ins += [conn[pos], conn[neg]]
        for pos, neg, dr, _ in d.outputs():
            conn[pos], conn[neg] = f"u{k}_{pos.lower()}", f"u{k}_{neg.lower()}"
            wires += [conn[pos], conn[neg]]
        if d.outputs():
            prev = (conn[d.outputs()[0][0]], conn[d.outputs()[0][1]])
        L.append(f"  {d.cell} u{k} (" + ", ".join(f".{p}({n})" for p, n in conn.items()) + ");")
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


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "--selftest":
        return selftest(*sys.argv[2:])
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", default="lib")
    ap.add_argument("--out", required=True)
    ap.add_argument("--sta", default="sta")
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    cells = [C.Desc(os.path.join(os.path.dirname(p), os.path.basename(os.path.dirname(p)) + ".desc"))
             for p in sorted(glob.glob(os.path.join(C.ROOT, "cells", "*", "char.json")))]
    text, clocked = netlist(cells)
    v = os.path.join(a.out, "sta_top.v")
    open(v, "w").write(text)
    bad = 0
    for corner in C.CORNER_ORDER:
        lib = os.path.abspath(os.path.join(a.lib, f"rulegrid_{corner}.lib"))
        tcl = [f"read_liberty {lib}", f"read_verilog {os.path.abspath(v)}", "link_design sta_top"]
        if clocked:
            tcl += ["create_clock -name ck -period 100 [get_ports ck]",
                    "create_clock -name ckn -period 100 -waveform {50 100} [get_ports ckn]",
                    "set_input_delay 0 -clock ck [delete_from_list [all_inputs] [get_ports {ck ckn}]]",
                    "set_output_delay 0 -clock ck [all_outputs]"]
        else:
            tcl += ["set_input_delay 0 [all_inputs]", "set_output_delay 0 [all_outputs]"]
        tcl += ["report_checks -path_delay max -fields {slew cap input_pins} -digits 2",
                "report_checks -path_delay min -digits 2", "exit"]
        t = os.path.join(a.out, f"sta_{corner}.tcl")
        open(t, "w").write("\n".join(tcl) + "\n")
        p = subprocess.run([a.sta, "-no_init", "-exit", t], capture_output=True, text=True, timeout=300)
        log = p.stdout + p.stderr
        open(os.path.join(a.out, f"sta_{corner}.log"), "w").write(log)
        warn = [ln for ln in log.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)]
        ok = p.returncode == 0 and not warn and "slack" in log
        amax, amin = arrival_pair(log) if ok else ("-", "-")
        print(f"sta {corner}: {os.path.relpath(lib, C.ROOT)} read {'without' if not warn else 'WITH'} warnings, "
              f"{len(cells)} cells timed, data arrival (max, min) {amax}, {amin} ps"
              + ("" if ok else " -- FAILED"))
        for ln in warn[:10]:
            print("  " + ln)
        if not ok:
            bad += 1
            if "slack" not in log:
                print("  no path reported:\n" + log[-1500:])
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
