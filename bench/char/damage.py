#!/usr/bin/env python3
"""Damaged copies for the characterizer's own tests (never committed), generic over the cell description.
  damage.py desc-swap  IN.desc OUT.desc   two pins swapped: the positive pins of the first two input pairs (a
                                          cell with one input pair: its positive input and positive output)
  damage.py verilog-invert IN.v OUT.v PIN the model's output PIN inverted (its continuous assignment)
  damage.py asymmetric DESC MODEL WORK   exit 0 if exchanging the first two data inputs changes the function
"""
import re
import sys

import yaml


def desc_swap(src, dst):
    d = yaml.safe_load(open(src))
    pairs = [(p, v) for p, v in d["pins"].items() if isinstance(v, dict) and "pair" in v]
    ins = [p for p, v in pairs if v["dir"] == "input"]
    outs = [p for p, v in pairs if v["dir"] == "output"]
    a, b = (ins[0], ins[1]) if len(ins) > 1 else (ins[0], outs[0])
    pins = {}
    for p, v in d["pins"].items():
        pins[b if p == a else a if p == b else p] = v
    d["pins"] = pins
    with open(dst, "w") as f:
        f.write(f"# DAMAGED copy of {src}: pins {a} and {b} swapped\n")
        yaml.safe_dump(d, f, sort_keys=False)
    print(f"damage: {dst}: pins {a} and {b} swapped")


def verilog_invert(src, dst, pin):
    text = open(src).read()
    pat = re.compile(r"(assign\s+" + re.escape(pin) + r"\s*=\s*)([^;]+);")
    if not pat.search(text):
        sys.exit(f"damage: {src}: no 'assign {pin} = ...;' to invert")
    open(dst, "w").write(pat.sub(lambda m: f"{m.group(1)}~({m.group(2)});", text, count=1))
    print(f"damage: {dst}: output {pin} inverted")


def asymmetric(desc_path, model, work):
    """Exit 0 when exchanging the first two data inputs changes the cell's function, i.e. the damage
    `swap-inputs` of the extracted netlist can be told apart by the bits (a mux: latched vs passing input; a
    combinational cell: its Verilog model's truth table with the two inputs exchanged); 1 otherwise (XOR, AND)."""
    import os
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import common as C
    import verilog
    d = C.Desc(desc_path)
    if len(d.data_inputs()) < 2:
        return 1
    if d.kind == "mux":
        return 0
    if d.seq():
        return 1
    ins, table = verilog.truth_table(model, d, work)
    for combo, out in table.items():
        sw = (combo[1], combo[0]) + tuple(combo[2:])
        if table[sw] != out:
            return 0
    return 1


if __name__ == "__main__":
    if sys.argv[1] == "asymmetric":
        sys.exit(asymmetric(sys.argv[2], sys.argv[3], sys.argv[4]))
    if sys.argv[1] == "desc-swap":
        desc_swap(sys.argv[2], sys.argv[3])
    elif sys.argv[1] == "verilog-invert":
        verilog_invert(sys.argv[2], sys.argv[3], sys.argv[4])
    else:
        sys.exit(__doc__)
