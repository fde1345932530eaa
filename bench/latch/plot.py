#!/usr/bin/env python3
"""Waveforms of the bit-pattern bench (D-DN, CK-CKN, Q-QN of the DUT) at each corner given: one PNG.
  plot.py OUT.png RUN_DIR [RUN_DIR ...]   (each RUN_DIR holds out.dat and result.json of latch.py char)"""
import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

out, runs = sys.argv[1], sys.argv[2:]
fig, axes = plt.subplots(len(runs), 1, figsize=(12, 3.2 * len(runs)), squeeze=False)
for ax, d in zip(axes[:, 0], runs):
    r = json.load(open(os.path.join(d, "result.json")))
    with open(os.path.join(d, "out.dat")) as f:
        names = f.readline().split()
        cols = list(zip(*[[float(x) for x in ln.split()] for ln in f if ln.strip()]))
    v = dict(zip(names, cols))
    t = [x * 1e9 for x in v["time"]]
    ax.plot(t, [a - b for a, b in zip(v["v(d)"], v["v(dn)"])], lw=0.8, label="D-DN")
    ax.plot(t, [a - b + 1.2 for a, b in zip(v["v(ck)"], v["v(ckn)"])], lw=0.8, label="CK-CKN + 1.2 V")
    ax.plot(t, [a - b - 1.0 for a, b in zip(v["v(q)"], v["v(qn)"])], lw=1.0, label="Q-QN - 1.0 V")
    for (ts, e), b in zip(r["samples"], r["bits"]):
        ax.plot([ts * 1e9], [-1.0 + (0.35 if b == "1" else -0.35)], "k|" if b == str(e) else "rx", ms=6)
    ax.set_title(f"{r['corner']} FO{r['fanout']} (marks: Q samples; red x = differs from the pattern)")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.legend(loc="upper right", fontsize=7)
fig.tight_layout()
fig.savefig(out, dpi=90)
print(f"plot: wrote {out}")
