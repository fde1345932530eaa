#!/usr/bin/env python3
"""Bit comparison (issue 5): the bit pattern of the ngspice bench (latch.py pattern()) is driven into the
Verilog model under Icarus (tb_latch.v), the model's Q is sampled at the bench's sample times, and compared
with the extracted netlist's Q sampled in ngspice (char result.json). Any differing bit fails (exit 3); an
unswitched ngspice output ('x') differs from every bit.
  bits.py --model cells/x/x.v --out build/latch/x --runs typ/char_fo4 slow/char_fo4 [--work DIR]
"""
import argparse
import json
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import latch  # noqa: E402


def verilog_samples(model, work):
    slots, events, clock, samples = latch.pattern()
    half = latch.SRC_EDGE / 2  # the model switches at the middle of the bench's ramps
    ev = [(t + half, "d", v) for t, v in events] + [(t + half if t > 0 else 0.0, "c", v) for t, v in clock]
    ev += [(t, "s", e) for t, e in samples]
    ev.sort(key=lambda x: (x[0], x[1]))
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "events.txt"), "w") as f:
        for t, k, v in ev:
            f.write(f"{int(round(t * 1e12))} {k} {v}\n")
    tb = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tb_latch.v")
    subprocess.run(["iverilog", "-g2012", "-o", os.path.join(work, "tb.vvp"), tb, os.path.abspath(model)], check=True)
    subprocess.run(["vvp", "-n", "tb.vvp"], cwd=work, check=True, capture_output=True)
    got = [ln.split()[1] for ln in open(os.path.join(work, "samples.txt")) if ln.strip()]
    if len(got) != len(samples):
        sys.exit(f"bits: the Verilog bench gave {len(got)} samples, {len(samples)} expected")
    return "".join(got)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--model", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--runs", nargs="+", required=True)
    ap.add_argument("--work", default=None)
    ap.add_argument("--result", default=None, help="JSON summary to write")
    a = ap.parse_args()
    work = a.work or os.path.join(a.out, "verilog")
    vbits = verilog_samples(a.model, work)
    bad, summary = 0, {}
    for run in a.runs:
        r = json.load(open(os.path.join(a.out, run, "result.json")))
        sbits = r["bits"]
        diff = [i for i, (x, y) in enumerate(zip(sbits, vbits)) if x != y]
        label = f"{r['corner']} FO{r['fanout']}"
        summary[run] = {"corner": r["corner"], "fanout": r["fanout"], "samples": len(vbits), "differing": len(diff)}
        print(f"bits {label}: ngspice {sbits}")
        print(f"bits {label}: verilog {vbits}")
        if diff:
            bad += 1
            times = ", ".join(f"{r['samples'][i][0] * 1e9:.3f} ns (spice {sbits[i]}, verilog {vbits[i]})"
                              for i in diff[:6])
            print(f"FAIL bits {label}: {len(diff)} of {len(vbits)} sampled bits differ: {times}"
                  f"{' ...' if len(diff) > 6 else ''}")
        else:
            print(f"bits {label}: all {len(vbits)} sampled bits equal")
    if a.result:
        json.dump(summary, open(a.result, "w"), indent=1)
    return 3 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
