#!/usr/bin/env python3
"""Waveforms of the bit-pattern bench at every corner given: every differential input and output of the cell.
  plot.py OUT.png RUN_DIR [RUN_DIR ...]   (each RUN_DIR holds out.dat and result.json of the bits bench)"""
import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402

out, runs = sys.argv[1], sys.argv[2:]
fig, axes = plt.subplots(len(runs), 1, figsize=(12, 3.2 * len(runs)), squeeze=False)
for ax, d in zip(axes[:, 0], runs):
    r = json.load(open(os.path.join(d, "result.json")))
    w = C.read_wrdata(os.path.join(d, "out.dat"))
    t = [x * 1e9 for x in w["time"]]
    off = 0.0
    for pos, neg, dr in r["pairs"]:
        ax.plot(t, [a - b + off for a, b in zip(w[f"v({pos.lower()})"], w[f"v({neg.lower()})"])],
                lw=1.0 if dr == "output" else 0.8, label=f"{pos}-{neg} {off:+.1f} V")
        off -= 1.0
    ax.set_title(f"{r['cell']} {r['corner']}: bit pattern, load {r['load_ff']:.1f} fF per output pin; "
                 f"{r['samples'] - r['differing']} of {r['samples']} sampled bits equal the Verilog model")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.legend(loc="upper right", fontsize=7)
fig.tight_layout()
fig.savefig(out, dpi=90)
print(f"plot: wrote {out}")
