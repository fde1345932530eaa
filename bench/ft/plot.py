#!/usr/bin/env python3
"""Plots fT versus current density from the CSVs written by extract.py (one PNG per device).
  plot.py RESULTSDIR"""
import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def load(path):
    with open(path) as f:
        return list(csv.DictReader(f))


def peaks(outdir):
    return {(r["device"], r["corner"], r["unit"]): r for r in load(os.path.join(outdir, "peak_ft.csv"))}


MOS = {"typ": "mos_tt 27 C", "slow": "mos_ss 85 C", "fast": "mos_ff 27 C"}
HBT = {"typ": "hbt_typ 27 C", "slow": "hbt_wcs 85 C", "fast": "hbt_bcs 27 C"}


def finish(fig, ax, xlabel, ylabel, title, path, legend_size=None):
    """Labels, grid and legend of one fT plot, written as a PNG."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title)
    ax.grid(True, which="both", alpha=0.3)
    if legend_size:
        ax.legend(fontsize=legend_size)
    else:
        ax.legend()
    fig.tight_layout()
    fig.savefig(path, dpi=110)


def main(outdir):
    pk = peaks(outdir)
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for corner, style in (("typ", "-"), ("slow", "--"), ("fast", ":")):
        rows = load(os.path.join(outdir, f"ft_nmos_{corner}.csv"))
        ax.semilogx([float(r["j_ma_per_um"]) for r in rows], [float(r["ft_ghz"]) for r in rows], style,
                    label=f"{corner} ({MOS[corner]})")
        p = pk[("sg13_lv_nmos", corner, "mA/um")]
        ax.plot([float(p["j_peak"])], [float(p["ft_peak_ghz"])], "o", color="k")
    finish(fig, ax, "drain current density (mA per um of gate width)", "fT (GHz)",
           "sg13_lv_nmos W=2x1 um L=0.13 um, Vds=Vgs", os.path.join(outdir, "ft_sg13_lv_nmos.png"))

    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for corner, style in (("typ", "-"), ("slow", "--"), ("fast", ":")):
        for nx in ((1, 4) if corner != "fast" else (1,)):
            rows = load(os.path.join(outdir, f"ft_npn13G2_nx{nx}_{corner}.csv"))
            ax.semilogx([float(r["j_ma_per_emitter"]) for r in rows], [float(r["ft_ghz"]) for r in rows], style,
                        label=f"Nx={nx} {corner} ({HBT[corner]})")
        p = pk[("npn13G2", corner, "mA/emitter")]
        ax.plot([float(p["j_peak"])], [float(p["ft_peak_ghz"])], "o", color="k")
    finish(fig, ax, "collector current per emitter (mA; emitter 0.07 x 0.9 um2)", "fT (GHz)", "npn13G2, Vce=Vbe",
           os.path.join(outdir, "ft_npn13G2.png"), legend_size=8)


if __name__ == "__main__":
    main(sys.argv[1])
