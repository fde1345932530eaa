# Place the kit's SG13_dev PCells where rulegrid says (<cell>.placement) and merge rulegrid's routed
# geometry (<cell>.routed.gds) into one top cell. No geometry decisions are made here.
# usage: klayout -zz -rd placement=F -rd routed=G -rd cell=NAME -rd out=OUT -r scripts/place_pcells.py
import os
import pya

placement_path, routed_path, cell_name, out_path = placement, routed, cell, out  # noqa: F821 (set by -rd)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
layout.read(routed_path)
top = layout.cell(cell_name)
if top is None:
    raise SystemExit(f"{routed_path}: no top cell {cell_name}")

with open(placement_path) as f:
    for number, line in enumerate(f, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] != "instance" or len(words) < 5:
            raise SystemExit(f"{placement_path}:{number}: expected 'instance <name> <pcell> <x_nm> <y_nm> <param=value>...'")
        name, pcell, x, y = words[1], words[2], int(words[3]), int(words[4])
        params = dict(w.split("=", 1) for w in words[5:])
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"{placement_path}:{number}: PCell {pcell} {params} not found in SG13_dev")
        top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(pya.Point(x, y))))

# Sub-cells become static cells named <cell>_<pcell>_<n> (n counts from 1 in order of first use), so that
# merging two rulegrid cells (or a block's GDS) never joins different geometry under one name.
top_index = top.cell_index()
for index in list(top.each_child_cell()):
    child = layout.cell(index)
    if child.is_proxy():
        static = layout.convert_cell_to_static(index)
        for inst in list(top.each_inst()):
            if inst.cell_index == index:
                inst.cell_index = static
        layout.delete_cell(index)
layout.cleanup()
counts = {}
for index in sorted(top.called_cells()):
    sub = layout.cell(index)
    base = sub.name.split("$")[0]
    counts[base] = counts.get(base, 0) + 1
    sub.name = f"{cell_name}_{base}_{counts[base]}"

tmp = out_path + ".tmp.gds"
layout.write(tmp)
os.replace(tmp, out_path)
