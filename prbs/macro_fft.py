#!/usr/bin/env python3
"""Spectrum of one lane of a macro_spice.py run: the FFT of the lane's differential output over exactly two
sequence periods (2 x 127 lane bits), after the run's warm-up. A 2^7-1 PRBS at bit rate R has lines spaced R/127.

    macro_fft.py --run DIR --clock-ghz F --lane 0 --png OUT.png [--warmup 16]

DIR is a macro_spice.py output folder (out.dat: t v(out0) t v(out1) ... t v(outn0) ...). Prints the measured line
spacing (median distance between neighbouring lines below R/2) beside R/127, and how far the bins halfway
between the lines lie below them; exits 1 unless the spacing is R/127 and the halfway bins are 20 dB lower. Run with build/venv/bin/python (numpy, matplotlib).
"""
import argparse, os, sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", required=True)
    ap.add_argument("--clock-ghz", type=float, required=True)
    ap.add_argument("--lanes", type=int, required=True)
    ap.add_argument("--lane", type=int, default=0)
    ap.add_argument("--warmup", type=int, default=16)
    ap.add_argument("--png", required=True)
    a = ap.parse_args()
    rows = []
    for line in open(os.path.join(a.run, "out.dat")):
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            continue
    d = np.array(rows)
    t = d[:, 0]
    vp, vn = d[:, 2 * a.lane + 1], d[:, 2 * (a.lanes + a.lane) + 1]
    period = 1e-9 / a.clock_ghz
    rate = 2 * a.clock_ghz * 1e9          # lane bit rate
    t0 = (1 + a.warmup) * period
    span = 2 * 127 / rate                 # two sequence periods
    if t[-1] < t0 + span:
        sys.exit(f"macro_fft: the run ends at {t[-1] * 1e9:.2f} ns, two periods after the warm-up need {(t0 + span) * 1e9:.2f} ns")
    n = 2 * 127 * 32                      # 32 samples per bit
    ts = t0 + np.arange(n) * span / n
    x = np.interp(ts, t, vp - vn)
    x = x - x.mean()
    spec = np.abs(np.fft.rfft(x)) / n
    f = np.fft.rfftfreq(n, span / n)
    # Over two sequence periods the FFT bins are R/254 apart: the lines of a 127-bit pattern are the even bins. Pass:
    # the even bins below R/2 stand at least 20 dB (median) above the odd ones (halfway lines come from a waveform
    # that only repeats after 2 x 127 bits: the lane's even and odd bits take different paths through the rg_mux2_1).
    k = np.arange(1, int((rate / 2) / (rate / 127)))
    even, odd = spec[2 * k], spec[2 * k - 1]
    top = 20 * np.log10(spec.max())
    above = int(np.sum(20 * np.log10(even) > top - 40))
    sep = 20 * np.log10(np.median(even) / np.median(odd))
    lines = f[2 * k][20 * np.log10(even) > top - 40]
    spacing = float(np.median(np.diff(lines))) if len(lines) > 2 else float("nan")
    expected = rate / 127
    binw = 1 / span
    ok = sep >= 20 and abs(spacing - expected) <= binw / 2
    fig, ax = plt.subplots(1, 2, figsize=(11, 4))
    ax[0].plot(f / 1e9, 20 * np.log10(spec + 1e-12), lw=0.6)
    ax[0].set_xlim(0, 2 * rate / 1e9)
    ax[0].set_xlabel("GHz")
    ax[0].set_ylabel("dB (V)")
    ax[0].set_title(f"lane {a.lane}: {rate / 1e9:g} Gb/s, 2 x 127 bits")
    zoom = f < 20 * expected
    db = 20 * np.log10(spec + 1e-12)
    ax[1].stem(f[zoom] / 1e6, db[zoom] - top, bottom=-80)
    ax[1].set_xlabel("MHz")
    ax[1].set_title(f"lines {spacing / 1e6:.2f} MHz apart (R/127 = {expected / 1e6:.2f} MHz)")
    fig.tight_layout()
    fig.savefig(a.png, dpi=90)
    verdict = "PASS" if ok else "FAIL"
    print(f"PRBS-MACRO-FFT {verdict} lane {a.lane} at {rate / 1e9:g} Gb/s: lines {spacing / 1e6:.2f} MHz apart "
          f"(R/127 = {expected / 1e6:.2f} MHz; {above} of the {len(k)} below R/2 within 40 dB of the largest); the "
          f"bins halfway between them {sep:.1f} dB lower (median); FFT bin {binw / 1e6:.2f} MHz; plot {a.png}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
