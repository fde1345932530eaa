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

# cell -> [(device-name regex, (sizes cell, stage), {cdl parameter: sizes column or ((cell, stage), column)})]
RES = {"w": "rl_w_um", "l": "rl_l_um", "_model": "rl_kind"}
PAIR = {"w": "mos_w_um", "l": "mos_l_um", "ng": "mos_ng"}
TAIL = {"w": "tail_w_um", "l": "tail_l_um", "ng": "tail_ng"}
BIAS_L = (("rg_bias_1", "reference"), "tail_l_um")
EFSRC = {"w": "efsrc_w_um", "ng": "efsrc_ng", "l": BIAS_L}
LATCHT = [(r"RL[12]$", "latch", RES), (r"Q[DH][12]$", "latch", {"nx": "nx"}),
          (r"MC[12]$", "latch", PAIR), (r"MT$", "latch", TAIL)]


def dff(c):
    return [(r"QF[12]$", (c, "clock followers (shared)"), {"nx": "nx_ef"}),
            (r"MF[12]$", (c, "clock followers (shared)"), EFSRC),
            (r"RLM[12]$", (c, "master (1x)"), RES), (r"QM[DH][12]$", (c, "master (1x)"), {"nx": "nx"}),
            (r"MMC[12]$", (c, "master (1x)"), PAIR), (r"MMT$", (c, "master (1x)"), TAIL),
            (r"RLS[12]$", (c, "slave (2x)"), RES), (r"QS[DH][12]$", (c, "slave (2x)"), {"nx": "nx"}),
            (r"MSC[12]$", (c, "slave (2x)"), PAIR), (r"MST$", (c, "slave (2x)"), TAIL)]


# XOR / AND with input followers (rg_xor2_1, rg_and2_1): the follower sources use the tail's L
GATE2 = [(r"RL[12]$", {"w": "rl_w_um", "l": "rl_l_um", "_model": "rl_kind"}),
         (r"QA[1-4]$", {"nx": "nx"}),
         (r"MB[12]$", {"w": "mos_w_um", "l": "mos_l_um", "ng": "mos_ng"}),
         (r"MT$", {"w": "tail_w_um", "l": "tail_l_um", "ng": "tail_ng"}),
         (r"QF[12]$", {"nx": "nx_ef"}),
         (r"MF[12]$", {"w": "efsrc_w_um", "l": "tail_l_um", "ng": "efsrc_ng"})]
SEL2 = [(r"RL[12]$", {"w": "rl_w_um", "l": "rl_l_um", "_model": "rl_kind"}),
        (r"Q[AB][12]$", {"nx": "nx"}),
        (r"MS[12]$", {"w": "mos_w_um", "l": "mos_l_um", "ng": "mos_ng"}),
        (r"MT$", {"w": "tail_w_um", "l": "tail_l_um", "ng": "tail_ng"})]


MAP = {
    "rg_xor2_1": [(d, ("rg_xor2_1", "xor"), p) for d, p in GATE2],
    "rg_and2_1": [(d, ("rg_and2_1", "and"), p) for d, p in GATE2],
    "rg_sel2_1": [(d, ("rg_sel2_1", "selector (2x)"), p) for d, p in SEL2],
    "rg_latcht_1": [(d, ("rg_latcht_1", st), p) for d, st, p in LATCHT],
    "rg_latcht_2": [(d, ("rg_latcht_2", st), p) for d, st, p in LATCHT],
    "rg_dff_1": dff("rg_dff_1"),
    "rg_dff_2": dff("rg_dff_2"),
    "rg_latch_1": [(r"QF[12]$", ("rg_latch_1", "latch (no tail)"), {"nx": "nx_ef"}),
                   (r"RSH[12]$", ("rg_latch_1", "latch (no tail)"),
                    {"w": "extra_w_um", "l": "extra_l_um", "_model": "extra_kind"}),
                   (r"RPD[12]$", ("rg_latch_1", "latch (no tail)"),
                    {"w": "extra2_w_um", "l": "extra2_l_um", "_model": "extra2_kind"}),
                   (r"RL[12]$", ("rg_latch_1", "latch (no tail)"), RES),
                   (r"Q[DH][12]$", ("rg_latch_1", "latch (no tail)"), {"nx": "nx"}),
                   (r"MC[12]$", ("rg_latch_1", "latch (no tail)"), PAIR)],
    "rg_mux2_1": [(r"QF[12]$", ("rg_mux2_1", "selector (2x)"), {"nx": "nx_ef"}),
                  (r"MF[12]$", ("rg_mux2_1", "selector (2x)"), EFSRC),
                  (r"RLL[12]$", ("rg_mux2_1", "latch"), RES), (r"QL[DH][12]$", ("rg_mux2_1", "latch"), {"nx": "nx"}),
                  (r"MLC[12]$", ("rg_mux2_1", "latch"), PAIR), (r"MLT$", ("rg_mux2_1", "latch"), TAIL),
                  (r"RLS[12]$", ("rg_mux2_1", "selector (2x)"), RES),
                  (r"QS[AB][12]$", ("rg_mux2_1", "selector (2x)"), {"nx": "nx"}),
                  (r"MSS[12]$", ("rg_mux2_1", "selector (2x)"), PAIR), (r"MST$", ("rg_mux2_1", "selector (2x)"), TAIL)],
    "rg_term50_1": [(r"R[PN]$", ("rg_term50_1", "termination"), RES)],
    "rg_bias_1": [(r"MR$", ("rg_bias_1", "reference"), TAIL)],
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
                    src_key, src_row = key, row
                    if isinstance(col, tuple):
                        src_key, col = col
                        src_row = sizes.get(src_key)
                        if src_row is None:
                            print(f"cdl-sizes: {path}:{n}: no sizes.csv row {src_key}")
                            bad += 1
                            continue
                    if p == "_model":
                        if model != src_row[col]:
                            print(f"cdl-sizes: {path}:{n}: {f[0]} model {model}, sizes.csv {src_key} {col} = {src_row[col]}")
                            bad += 1
                        continue
                    if p not in params:
                        print(f"cdl-sizes: {path}:{n}: {f[0]} has no {p}= (sizes.csv {col} = {src_row[col]})")
                        bad += 1
                    elif abs(num(params[p]) - float(src_row[col])) > 1e-6 * max(1.0, abs(float(src_row[col]))) + 5e-4:
                        print(f"cdl-sizes: {path}:{n}: {f[0]} {p}={params[p]}, sizes.csv {src_key} {col} = {src_row[col]}")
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
