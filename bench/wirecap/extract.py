#!/usr/bin/env python3
"""Reads the kpex 2.5D netlist of the wirecap test cell and writes wire_cap.csv (fF per um of wire).

  extract.py NETLIST LENGTH_UM OUT_CSV

Nets (bench/wirecap/wirecap_gds.py): A Metal2 alone, B Metal2 between two Metal2 neighbours at 0.21 um (net N),
C Metal1 alone, D Metal3 alone. A net's capacitance is the sum of every capacitor on it (to the substrate and
to other nets, the neighbours counted as AC ground). Rounded to 0.001 fF/um.
"""
import re
import sys

CASES = [("A", "Metal2", "alone w 0.20 um"), ("B", "Metal2", "between two neighbours at 0.21 um"),
         ("C", "Metal1", "alone w 0.16 um"), ("D", "Metal3", "alone w 0.20 um")]


def main(netlist, length, out):
    tot = {}
    for line in open(netlist):
        m = re.match(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f\s*$", line.strip())
        if not m:
            continue
        for n in (m.group(1), m.group(2)):
            tot[n] = tot.get(n, 0.0) + float(m.group(3))
    rows = ["net,layer,case,c_ff_per_um"]
    for net, layer, case in CASES:
        if net not in tot:
            sys.exit(f"wirecap: {netlist}: no capacitance on net {net}")
        rows.append(f"{net},{layer},{case},{tot[net] / length:.3f}")
    open(out, "w").write("\n".join(rows) + "\n")
    print("\n".join(rows))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(sys.argv[1], float(sys.argv[2]), sys.argv[3])
