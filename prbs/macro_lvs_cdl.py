#!/usr/bin/env python3
"""The LVS reference of the routed PRBS macro: the cells' hand CDLs followed by the macro's CDL
(rulegrid prbs --macro: instances of the cells).

    macro_lvs_cdl.py --macro-cdl M.cdl --cells-dir cells --out REF.cdl [--omit CELL ...] [--damage-tap]

--omit CELL: a cell without a layout yet (reserved in the floorplan): its instances are left out of the reference,
  as they are left out of the layout, and the file says so in a comment. The match is then a match of the rest.
--damage-tap: a damaged reference: the first core XOR (u_x0) takes its A input pair from another core DFF
  (one T^q feedback tap wrong): LVS of the layout against it must fail.
"""
import argparse, re, sys


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--macro-cdl", required=True)
    ap.add_argument("--cells-dir", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--omit", nargs="*", default=[])
    ap.add_argument("--damage-tap", action="store_true")
    a = ap.parse_args()
    lines = open(a.macro_cdl).read().splitlines()
    used, body, omitted = [], [], {}
    damaged = False
    for line in lines:
        words = line.split()
        if line.startswith("X") and len(words) > 2:
            cell = words[-1]
            if cell in a.omit:
                omitted[cell] = omitted.get(cell, 0) + 1
                continue
            if cell not in used:
                used.append(cell)
            if a.damage_tap and words[0] == "Xu_x0" and not damaged:
                # A input pair of u_x0 is s<k>/sn<k>: move it to another DFF's pair.
                m = re.fullmatch(r"s(\d+)", words[1])
                if not m or words[2] != "sn" + m.group(1):
                    sys.exit("macro_lvs_cdl: --damage-tap: Xu_x0 does not start with s<k> sn<k>: " + line)
                k = int(m.group(1))
                other = 0 if k != 0 else 1
                if other == k or "s%d" % other in (words[3], words[4]):
                    other = next(j for j in range(7) if j != k and "s%d" % j not in (words[3], words[4]))
                words[1], words[2] = "s%d" % other, "sn%d" % other
                line = " ".join(words)
                damaged = True
        body.append(line)
    if a.damage_tap and not damaged:
        sys.exit("macro_lvs_cdl: --damage-tap: no Xu_x0 in " + a.macro_cdl)
    with open(a.out, "w") as f:
        f.write("* LVS reference of %s (prbs/macro_lvs_cdl.py)\n" % a.macro_cdl)
        for cell, n in sorted(omitted.items()):
            f.write("* OMITTED: %d instance(s) of %s (no layout yet: left out of the layout too)\n" % (n, cell))
        if damaged:
            f.write("* DAMAGED: u_x0's A input on another DFF (one feedback tap wrong)\n")
        for cell in used:
            f.write(open("%s/%s/%s.cdl" % (a.cells_dir, cell, cell)).read().rstrip() + "\n\n")
        f.write("\n".join(body) + "\n")
    print("macro_lvs_cdl: %s: %d cells%s%s" % (a.out, len(used),
          "; omitted " + ", ".join("%s x%d" % kv for kv in sorted(omitted.items())) if omitted else "",
          "; DAMAGED tap" if damaged else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
