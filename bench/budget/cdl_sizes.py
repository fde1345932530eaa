#!/usr/bin/env python3
"""The hand CDLs carry the sizes `rulegrid size` wrote (build/sizing/sizes.csv).

  cdl_sizes.py --sizes build/sizing/sizes.csv CDL...

Each device of a known cell is compared with its sizes.csv row (table MAP below); a mismatch names the file,
the line, the device and both values; exit 1. Cells without an entry in MAP are reported as not checked.
"""
import argparse
import csv
import re
import sys

# cell -> [(device-name regex, (sizes cell, stage), {cdl parameter: sizes column})]
LATCHT = [(r"RL[12]$", "latch", {"w": "rl_w_um", "l": "rl_l_um", "_model": "rl_kind"}),
          (r"Q[DH][12]$", "latch", {"nx": "nx"}),
          (r"MC[12]$", "latch", {"w": "mos_w_um", "l": "mos_l_um", "ng": "mos_ng"}),
          (r"MT$", "latch", {"w": "tail_w_um", "l": "tail_l_um", "ng": "tail_ng"})]
MAP = {
    "rg_latcht_1": [(d, ("rg_latcht_1", st), p) for d, st, p in LATCHT],
    "rg_latcht_2": [(d, ("rg_latcht_2", st), p) for d, st, p in LATCHT],
    "rg_term50_1": [(r"R[PN]$", ("rg_term50_1", "termination"), {"w": "rl_w_um", "l": "rl_l_um", "_model": "rl_kind"})],
    "rg_bias_1": [(r"MR$", ("rg_bias_1", "reference"), {"w": "tail_w_um", "l": "tail_l_um", "ng": "tail_ng"})],
}


def num(x):
    return float(x[:-1]) if x.lower().endswith("u") else float(x)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--sizes", required=True)
    ap.add_argument("cdl", nargs="+")
    a = ap.parse_args()
    sizes = {(r["cell"], r["stage"]): r for r in csv.DictReader(open(a.sizes))}
    bad = checked = 0
    for path in a.cdl:
        cell, seen = None, set()
        for n, raw in enumerate(open(path), 1):
            f = raw.split()
            if not f or f[0].startswith("*"):
                continue
            if f[0].upper() == ".SUBCKT":
                cell = f[1]
                if cell not in MAP:
                    print(f"cdl-sizes: {path}: cell {cell} has no mapping to sizes.csv: not checked")
                continue
            if cell not in MAP:
                continue
            params = {k.lower(): v for k, v in (x.split("=", 1) for x in f if "=" in x)}
            model = [x for x in f if "=" not in x][-1]
            for rx, key, cols in MAP[cell]:
                if not re.match(rx, f[0]):
                    continue
                seen.add(rx)
                row = sizes.get(key)
                if row is None:
                    print(f"cdl-sizes: {path}:{n}: no sizes.csv row {key}")
                    bad += 1
                    continue
                for p, col in cols.items():
                    checked += 1
                    if p == "_model":
                        if model != row[col]:
                            print(f"cdl-sizes: {path}:{n}: {f[0]} model {model}, sizes.csv {key} {col} = {row[col]}")
                            bad += 1
                        continue
                    if p not in params:
                        print(f"cdl-sizes: {path}:{n}: {f[0]} has no {p}= (sizes.csv {col} = {row[col]})")
                        bad += 1
                    elif abs(num(params[p]) - float(row[col])) > 1e-6 * max(1.0, abs(float(row[col]))) + 5e-4:
                        print(f"cdl-sizes: {path}:{n}: {f[0]} {p}={params[p]}, sizes.csv {key} {col} = {row[col]}")
                        bad += 1
        if cell in MAP:
            for rx, key, cols in MAP[cell]:
                if rx not in seen:
                    print(f"cdl-sizes: {path}: no device matching {rx} (sizes.csv {key})")
                    bad += 1
    if bad:
        print(f"cdl-sizes: FAIL, {bad} mismatches")
        sys.exit(1)
    print(f"cdl-sizes: {checked} values in {len(a.cdl)} CDLs equal sizes.csv")


if __name__ == "__main__":
    main()
