#!/usr/bin/env python3
"""Reads the raw ngspice sweeps of bench/ft and writes the small result tables.

  extract.py RAWDIR OUTDIR          all tables (see bench/ft/README.md)
  extract.py --check-sweep FILE     only the peak test on one fT sweep (exit 1 if the peak is at an end)

Plain Python 3 (no NumPy) so that the numbers do not depend on a library version.
Rounding (for stable, comparable tables): current densities to 3 significant digits,
fT to 0.1 GHz, voltages to 1 mV, resistances to 0.1 ohm.
"""
import math
import os
import sys

NMOS_W_UM = 2.0          # bench device: 2 fingers x 1 um (nmos_ft.cir.in)
HBT_AE_UM2 = 0.07 * 0.9  # drawn emitter of one npn13G2 emitter (we x le kept in the layout)
TAIL_W_UM = 2.0          # tail_dc.cir.in


class BenchError(Exception):
    pass


def sig(x, digits=3):
    if x == 0:
        return 0.0
    return round(x, digits - 1 - int(math.floor(math.log10(abs(x)))))


def fmt_sig(x, digits=3):
    """Fixed notation with `digits` significant digits, never exponent form."""
    v = sig(x, digits)
    decimals = max(0, digits - 1 - int(math.floor(math.log10(abs(v))))) if v else 0
    return f"{v:.{decimals}f}"


def read_sweep(path):
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 3:
                raise BenchError(f"{path}:{n}: expected 'bias current ft', got {line.strip()!r}")
            rows.append(tuple(float(p) for p in parts))
    if len(rows) < 7:
        raise BenchError(f"{path}: only {len(rows)} sweep points")
    return rows


def find_peak(rows, path):
    """Returns (current at peak, fT at peak) from a parabola in ln(I) through the 5 points
    around the largest fT. Fails if the largest fT is at the first or last point."""
    fts = [r[2] for r in rows]
    imax = max(range(len(fts)), key=lambda i: fts[i])
    if imax == 0 or imax == len(rows) - 1:
        where = "first" if imax == 0 else "last"
        raise BenchError(f"{path}: fT maximum ({fts[imax] / 1e9:.1f} GHz) sits at the {where} sweep point "
                         f"(bias {rows[imax][0]:.3f} V): the sweep does not bracket the peak")
    lo, hi = max(0, imax - 2), min(len(rows), imax + 3)
    xs = [math.log(rows[i][1]) for i in range(lo, hi)]
    ys = [rows[i][2] for i in range(lo, hi)]
    # least-squares parabola y = a x^2 + b x + c, x centred for conditioning
    xm = sum(xs) / len(xs)
    u = [x - xm for x in xs]
    s = [sum(v ** k for v in u) for k in range(5)]
    t = [sum(y * v ** k for v, y in zip(u, ys)) for k in range(3)]
    m = [[s[4], s[3], s[2]], [s[3], s[2], s[1]], [s[2], s[1], s[0]]]
    a, b, c = solve3(m, [t[2], t[1], t[0]])
    if a >= 0:
        return rows[imax][1], rows[imax][2]
    up = -b / (2 * a)
    up = min(max(up, min(u)), max(u))
    return math.exp(up + xm), a * up * up + b * up + c


def solve3(m, r):
    m = [row[:] + [r[i]] for i, row in enumerate(m)]
    for col in range(3):
        piv = max(range(col, 3), key=lambda k: abs(m[k][col]))
        m[col], m[piv] = m[piv], m[col]
        for k in range(3):
            if k != col:
                f = m[k][col] / m[col][col]
                m[k] = [a - f * b for a, b in zip(m[k], m[col])]
    return [m[i][3] / m[i][i] for i in range(3)]


def bias_at(rows, current):
    """Bias voltage at which the swept current equals `current` (linear in ln I)."""
    for (v0, i0, _), (v1, i1, _) in zip(rows, rows[1:]):
        if i0 > 0 and i1 > 0 and min(i0, i1) <= current <= max(i0, i1):
            if i1 == i0:
                return v0
            return v0 + (v1 - v0) * (math.log(current) - math.log(i0)) / (math.log(i1) - math.log(i0))
    raise BenchError(f"current {current:.3e} A is outside the sweep")


def threshold(rows):
    """Threshold voltage: sqrt(Id) versus Vgs extrapolated to zero at its steepest point (Vds = Vgs, saturation)."""
    best = None
    for (v0, i0, _), (v1, i1, _) in zip(rows, rows[1:]):
        s = (math.sqrt(max(i1, 0)) - math.sqrt(max(i0, 0))) / (v1 - v0)
        if best is None or s > best[0]:
            best = (s, v0, math.sqrt(max(i0, 0)))
    return best[1] - best[2] / best[0]


def tail_table(path):
    """Per Vgs: current density at Vds = 0.5 V and the knee voltage (smallest Vds where
    dId/dVds has fallen to 3x its value at Vds = 1.0 V, i.e. the device is in saturation)."""
    curves = {}
    with open(path) as f:
        for line in f:
            parts = line.split()
            try:
                vds, vgs, ids = (float(p) for p in parts)
            except ValueError:
                continue
            curves.setdefault(round(vgs, 4), []).append((vds, ids))
    out = []
    for vgs in sorted(curves):
        pts = sorted(curves[vgs])
        def slope(k):
            return (pts[k + 1][1] - pts[k - 1][1]) / (pts[k + 1][0] - pts[k - 1][0])
        k1 = min(range(1, len(pts) - 1), key=lambda k: abs(pts[k][0] - 1.0))
        g_sat = slope(k1)
        knee = None
        for k in range(1, len(pts) - 1):
            if slope(k) <= 3 * g_sat:
                knee = pts[k][0]
                break
        i05 = min(pts, key=lambda p: abs(p[0] - 0.5))[1]
        if knee is None:
            raise BenchError(f"{path}: no saturation knee at Vgs={vgs}")
        out.append((vgs, i05 * 1e3 / TAIL_W_UM, knee))
    return out


def pair_table(path):
    """nMOS pair (pair_sw.cir.in): per pair density J (tail current / W of one device), the differential gate
    voltage at which the on device carries 99 % of the tail (linear interpolation between sweep points)."""
    curves = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            parts = line.split()
            if len(parts) != 3:
                raise BenchError(f"{path}:{n}: expected 'vx j frac', got {line.strip()!r}")
            vx, j, frac = (float(p) for p in parts)
            curves.setdefault(round(j, 6), []).append((vx, frac))
    out = []
    for j in sorted(curves):
        pts = sorted(curves[j])
        dv = None
        for (x0, f0), (x1, f1) in zip(pts, pts[1:]):
            if f0 < 0.99 <= f1:
                dv = x0 + (x1 - x0) * (0.99 - f0) / (f1 - f0)
                break
        if dv is None:
            raise BenchError(f"{path}: the pair at J = {j} mA/um does not reach 99 % within the sweep")
        out.append((j, dv))
    if len(out) < 5:
        raise BenchError(f"{path}: only {len(out)} pair densities")
    return out


def gate_cap_table(path):
    """gate_cap.cir.in: rows (Vgs, Cgg of one 1 um finger as its own device, Cgg per finger of an ng = 8 device),
    capacitances in fF."""
    out = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            p = line.split()
            if not p:
                continue
            if len(p) != 4:  # the ac scale (frequency) first
                raise BenchError(f"{path}:{n}: expected 'freq vgs ca cb', got {line.strip()!r}")
            out.append((float(p[1]), float(p[2]) * 1e15, float(p[3]) * 1e15))
    if len(out) < 10 or any(c <= 0 for _, a, b in out for c in (a, b)):
        raise BenchError(f"{path}: gate-capacitance sweep missing or not positive")
    return out


def sheet_table(path):
    data = {}
    with open(path) as f:
        for line in f:
            kind, w, l, r = line.split()
            data.setdefault((kind, float(w)), []).append((float(l), float(r)))
    out = []
    for (kind, w), pts in sorted(data.items()):
        n = len(pts)
        mx = sum(p[0] for p in pts) / n
        my = sum(p[1] for p in pts) / n
        slope = sum((p[0] - mx) * (p[1] - my) for p in pts) / sum((p[0] - mx) ** 2 for p in pts)
        rend = my - slope * mx
        worst = max(abs(p[1] - (slope * p[0] + rend)) / p[1] for p in pts)
        if worst > 0.01:
            raise BenchError(f"{path}: {kind} w={w} is not linear in l (residual {worst:.1%})")
        out.append((kind, w, slope * w, rend))
    return out


def main(raw, outdir):
    os.makedirs(outdir, exist_ok=True)
    peak_rows = ["device,corner,j_peak,unit,ft_peak_ghz"]
    level_rows = ["name,corner,value,unit"]
    scaling_rows = ["nx,corner,j_peak_ma_per_emitter,ft_peak_ghz"]
    for corner in ("typ", "slow", "fast"):
        # nMOS
        path = os.path.join(raw, f"nmos_{corner}.dat")
        rows = read_sweep(path)
        write_sweep_csv(os.path.join(outdir, f"ft_nmos_{corner}.csv"), "vgs_v,id_ma,j_ma_per_um,ft_ghz",
                        [(r[0], r[1] * 1e3, r[1] * 1e3 / NMOS_W_UM, r[2] / 1e9) for r in rows])
        ipk, ftpk = find_peak(rows, path)
        jpk = sig(ipk * 1e3 / NMOS_W_UM)
        peak_rows.append(f"sg13_lv_nmos,{corner},{fmt_sig(jpk)},mA/um,{ftpk / 1e9:.1f}")
        ipk_r = jpk * NMOS_W_UM / 1e3
        level_rows.append(f"mos_vgs_half_peak,{corner},{bias_at(rows, ipk_r / 2):.3f},V")
        level_rows.append(f"mos_vgs_peak,{corner},{bias_at(rows, ipk_r):.3f},V")
        level_rows.append(f"mos_vt,{corner},{threshold(rows):.3f},V")
        level_rows.append(f"mos_switch_swing,{corner},"
                          f"{bias_at(rows, 0.98 * ipk_r) - bias_at(rows, 0.02 * ipk_r):.3f},V")
        # HBT, Nx = 1 (the table) and Nx = 4 (scaling)
        for nx in ((1, 4) if corner != "fast" else (1,)):
            path = os.path.join(raw, f"hbt{nx}_{corner}.dat")
            rows = read_sweep(path)
            write_sweep_csv(os.path.join(outdir, f"ft_npn13G2_nx{nx}_{corner}.csv"),
                            "vbe_v,ic_ma,j_ma_per_emitter,j_ma_per_um2,ft_ghz",
                            [(r[0], r[1] * 1e3, r[1] * 1e3 / nx, r[1] * 1e3 / nx / HBT_AE_UM2, r[2] / 1e9)
                             for r in rows])
            ipk, ftpk = find_peak(rows, path)
            je = sig(ipk * 1e3 / nx)
            scaling_rows.append(f"{nx},{corner},{fmt_sig(je)},{ftpk / 1e9:.1f}")
            if nx != 1:
                continue
            peak_rows.append(f"npn13G2,{corner},{fmt_sig(je)},mA/emitter,{ftpk / 1e9:.1f}")
            peak_rows.append(f"npn13G2,{corner},{fmt_sig(je / HBT_AE_UM2)},mA/um2,{ftpk / 1e9:.1f}")
            ie = je / 1e3
            level_rows.append(f"hbt_vbe_balanced,{corner},{bias_at(rows, 0.75 * ie):.3f},V")
            level_rows.append(f"hbt_vbe_peak,{corner},{bias_at(rows, ie):.3f},V")
            level_rows.append(f"hbt_vbe_switched,{corner},{bias_at(rows, 1.5 * ie):.3f},V")
            level_rows.append(f"hbt_switch_swing,{corner},"
                              f"{bias_at(rows, 0.98 * 1.5 * ie) - bias_at(rows, 0.02 * 1.5 * ie):.3f},V")
    tail_rows = ["corner,vgs_v,j_ma_per_um,knee_vds_v"]
    for corner in ("typ", "slow", "fast"):
        for vgs, j, knee in tail_table(os.path.join(raw, f"tail_{corner}.dat")):
            tail_rows.append(f"{corner},{vgs:.3f},{fmt_sig(j)},{knee:.3f}")
    sheet_rows = ["resistor,w_um,rs_ohm_per_sq,rend_ohm"]
    for kind, w, rs, rend in sheet_table(os.path.join(raw, "res_typ.dat")):
        sheet_rows.append(f"{kind},{w:g},{rs:.1f},{rend:.1f}")
    pair_rows = ["corner,j_ma_per_um,dv99_v"]
    for corner in ("typ", "slow", "fast"):
        for j, dv in pair_table(os.path.join(raw, f"pair_{corner}.dat")):
            pair_rows.append(f"{corner},{fmt_sig(j)},{dv:.3f}")
    gcap_rows = ["corner,vgs_v,cgg_ff_per_finger,cgg_ff_per_finger_ng8"]
    for corner in ("typ", "slow", "fast"):
        for vgs, ca, cb in gate_cap_table(os.path.join(raw, f"gcap_{corner}.dat")):
            gcap_rows.append(f"{corner},{vgs:.2f},{ca:.3f},{cb:.3f}")
    for name, rows in (("gate_cap.csv", gcap_rows), ("mos_pair.csv", pair_rows), ("peak_ft.csv", peak_rows), ("levels.csv", level_rows), ("tail_dc.csv", tail_rows),
                       ("sheet_res.csv", sheet_rows), ("hbt_scaling.csv", scaling_rows)):
        with open(os.path.join(outdir, name), "w") as f:
            f.write("\n".join(rows) + "\n")
    print(f"extract: wrote {outdir}/peak_ft.csv")
    print("\n".join(peak_rows))


def write_sweep_csv(path, header, rows):
    with open(path, "w") as f:
        f.write(header + "\n")
        for r in rows:
            f.write(",".join(f"{v:.6g}" for v in r) + "\n")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "--check-sweep":
            rows = read_sweep(sys.argv[2])
            i, ft = find_peak(rows, sys.argv[2])
            print(f"{sys.argv[2]}: peak {ft / 1e9:.1f} GHz at {i * 1e3:.4g} mA")
        elif len(sys.argv) == 3:
            main(sys.argv[1], sys.argv[2])
        else:
            sys.exit(__doc__)
    except (BenchError, OSError) as e:
        print(f"extract: FAIL: {e}", file=sys.stderr)
        sys.exit(1)
