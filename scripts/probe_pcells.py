# Probe the kit's SG13_dev PCells: instantiate each requested parameter set once and write every
# drawn shape (bounding boxes, nm, relative to the PCell origin). No geometry decisions here.
# usage: klayout -zz -rd requests=<file> -rd out=<file> -r scripts/probe_pcells.py
import os
import pya

requests_path = requests  # noqa: F821 (set by -rd)
out_path = out  # noqa: F821

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
lines_out = []
with open(requests_path) as f:
    for line in f:
        words = line.split()
        if not words:
            continue
        key, pcell = words[0], words[1]
        params = dict(w.split("=", 1) for w in words[2:])
        cell = layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"{requests_path}: PCell {pcell} with {params} not found in SG13_dev")
        lines_out.append(f"footprint {key}")
        shapes = []
        for li in layout.layer_indexes():
            info = layout.get_info(li)
            it = cell.begin_shapes_rec(li)
            while not it.at_end():
                s = it.shape()
                if not s.is_text():
                    b = s.bbox().transformed(it.trans())
                    shapes.append((info.layer, info.datatype, b.left, b.bottom, b.right, b.top))
                it.next()
        for s in sorted(set(shapes)):
            lines_out.append("shape %d %d %d %d %d %d" % s)
        lines_out.append("end")

tmp = out_path + ".tmp"
with open(tmp, "w") as f:
    f.write("\n".join(lines_out) + "\n")
os.replace(tmp, out_path)
