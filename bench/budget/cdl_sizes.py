#!/usr/bin/env python3
"""The hand CDLs carry the sizes `rulegrid size` wrote (build/sizing/sizes.csv).

  cdl_sizes.py --sizes build/sizing/sizes.csv CDL...

Every cell with a hand CDL must have an entry in MAP, and every device of it must match one rule of its entry;
a cell or a device without one is a FAIL (nothing is "not checked"). A rule compares a device with its
sizes.csv row. A split rule (regex with a named group `g`) compares the devices of each group together: a
device the layout splits into parallel parts (halves, quarters) must sum to the sized value (HBT Nx, nMOS W and
ng, a resistor's w at equal l: parallel parts) and every part has the sized l and model. OWN: devices sized in
the CDL itself, whose bench regenerates its committed results from that CDL (rg_bias_1: bench/bias, make
bias-check), named one by one. A mismatch names the file, the line, the device and both values; exit 1.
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


# rg_bufo50_1: each side's HBT, each 50 ohm load and the tail split into four parallel quarters.
BUFO50 = [(r"(?P<g>RL[12])[A-D]$", RES), (r"(?P<g>Q[AB])[1-4]$", {"nx": "nx"}), (r"(?P<g>MT)[1-4]$", TAIL)]
BUF = [(r"RL[12]$", RES), (r"Q[AB]$", {"nx": "nx"}), (r"MT$", TAIL)]
# rg_bias_1: sized in its CDL; bench/bias simulates this CDL and bias-check requires its committed results
OWN = {"rg_bias_1": {"RO1", "RO2", "RO3", "QO", "RA", "QX", "RH", "RS", "QH", "QY", "RJ"}}
# additive over parallel parts
ADD = {"nx", "ng", "w"}


MAP = {
    "rg_xor2_1": [(d, ("rg_xor2_1", "xor"), p) for d, p in GATE2],
    "rg_and2_1": [(d, ("rg_and2_1", "and"), p) for d, p in GATE2],
    "rg_sel2_1": [(d, ("rg_sel2_1", "selector (2x)"), p) for d, p in SEL2],
    "rg_latcht_1": [(d, ("rg_latcht_1", st), p) for d, st, p in LATCHT],
    "rg_latcht_2": [(d, ("rg_latcht_2", st), p) for d, st, p in LATCHT],
    "rg_dff_1": dff("rg_dff_1"),
    "rg_dff_2": dff("rg_dff_2"),
    "rg_bufclk_1": [(d, ("rg_bufclk_1", "clock buffer (2x)"), p) for d, p in BUF],
    "rg_bufdat_1": [(d, ("rg_bufdat_1", "data buffer"), p) for d, p in BUF]
                   + [(r"QF[12]$", ("rg_bufdat_1", "data buffer"), {"nx": "nx_ef"}),
                      (r"MF[12]$", ("rg_bufdat_1", "data buffer"), {"w": "efsrc_w_um", "l": "tail_l_um", "ng": "efsrc_ng"})],
    "rg_bufo50_1": [(d, ("rg_bufo50_1", "output buffer"), p) for d, p in BUFO50],
    "rg_latch_1": [(r"RT$", ("rg_latch_1", "latch (no tail)"),
                    {"w": "extra_w_um", "l": "extra_l_um", "_model": "extra_kind"}),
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


def compare(path, n, name, params, model, key, cols, sizes, out):
    """Compare one device (or one group's summed params) with its sizes.csv row; append messages to out."""
    row = sizes.get(key)
    if row is None:
        out.append(f"cdl-sizes: {path}:{n}: no sizes.csv row {key}")
        return 0
    checked = 0
    for p, col in cols.items():
        checked += 1
        src_key, src_row = key, row
        if isinstance(col, tuple):
            src_key, col = col
            src_row = sizes.get(src_key)
            if src_row is None:
                out.append(f"cdl-sizes: {path}:{n}: no sizes.csv row {src_key}")
                continue
        if p == "_model":
            if model != src_row[col]:
                out.append(f"cdl-sizes: {path}:{n}: {name} model {model}, sizes.csv {src_key} {col} = {src_row[col]}")
            continue
        if p not in params:
            out.append(f"cdl-sizes: {path}:{n}: {name} has no {p}= (sizes.csv {col} = {src_row[col]})")
        elif abs(params[p] - float(src_row[col])) > 1e-6 * max(1.0, abs(float(src_row[col]))) + 5e-4:
            out.append(f"cdl-sizes: {path}:{n}: {name} {p}={params[p]:g}, sizes.csv {src_key} {col} = {src_row[col]}")
    return checked


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--sizes", required=True)
    ap.add_argument("cdl", nargs="+")
    a = ap.parse_args()
    sizes = {(r["cell"], r["stage"]): r for r in csv.DictReader(open(a.sizes))}
    msgs, checked = [], 0
    for path in a.cdl:
        cell, seen, groups = None, set(), {}
        for n, raw in enumerate(open(path), 1):
            f = raw.split()
            if not f or f[0].startswith("*"):
                continue
            if f[0].upper() == ".SUBCKT":
                cell = f[1]
                if cell not in MAP:
                    msgs.append(f"cdl-sizes: {path}:{n}: cell {cell} has no mapping to sizes.csv (bench/budget/cdl_sizes.py MAP)")
                continue
            if f[0].upper() == ".ENDS" or cell not in MAP:
                continue
            params = {k.lower(): num(v) for k, v in (x.split("=", 1) for x in f if "=" in x) if k.lower() in ("w", "l", "ng", "nx")}
            model = [x for x in f if "=" not in x][-1]
            hits = [(rx, key, cols) for rx, key, cols in MAP[cell] if re.match(rx, f[0])]
            if f[0] in OWN.get(cell, ()):
                seen.add(f[0])
                continue
            if not hits:
                msgs.append(f"cdl-sizes: {path}:{n}: device {f[0]} of {cell} matches no rule of its mapping")
                continue
            for rx, key, cols in hits:
                seen.add(rx)
                m = re.match(rx, f[0])
                if "g" in m.groupdict():
                    groups.setdefault((rx, m.group("g")), []).append((n, f[0], params, model, key, cols))
                else:
                    checked += compare(path, n, f[0], params, model, key, cols, sizes, msgs)
        for (rx, g), parts in sorted(groups.items(), key=lambda x: x[1][0][0]):
            n0, _, _, model0, key, cols = parts[0]
            names = "+".join(p[1] for p in parts)
            summed = {}
            for n, name, params, model, _, _ in parts:
                if model != model0:
                    msgs.append(f"cdl-sizes: {path}:{n}: {name} model {model}, but {parts[0][1]} is {model0} (one split device)")
                for k, v in params.items():
                    if k in ADD:
                        summed[k] = summed.get(k, 0) + v
                    elif k in summed and abs(summed[k] - v) > 5e-4:
                        msgs.append(f"cdl-sizes: {path}:{n}: {name} {k}={v:g}, but the other parts of {g} have {summed[k]:g}")
                    else:
                        summed[k] = v
            checked += compare(path, n0, f"{g} ({names}, summed)", summed, model0, key, cols, sizes, msgs)
        if cell in MAP:
            for rx, key, cols in MAP[cell]:
                if rx not in seen:
                    msgs.append(f"cdl-sizes: {path}: no device matching {rx} (sizes.csv {key})")
            for d in sorted(OWN.get(cell, set()) - seen):
                msgs.append(f"cdl-sizes: {path}: no device {d} (named in OWN)")
    for m in msgs:
        print(m)
    if msgs:
        print(f"cdl-sizes: FAIL, {len(msgs)} mismatches")
        sys.exit(1)
    print(f"cdl-sizes: {checked} values in {len(a.cdl)} CDLs equal sizes.csv")


if __name__ == "__main__":
    main()
