"""Reads a GDS file with KLayout and prints its content as a canonical, sorted list (one item a line).

Used by tests/unit/test_gds_writer.cpp to check rulegrid's own GDS writer against an independent reader.

    python gds_readback.py FILE.gds          (a Python with the klayout module)
    klayout -zz -r gds_readback.py -rd gds=FILE.gds

Lines (all coordinates in database units):
    dbu <database unit in micrometres, %.9g>
    cell <name>
    box <cell> <layer>/<datatype> <x0> <y0> <x1> <y1>
    polygon <cell> <layer>/<datatype> <points...>      (a boundary that is not a rectangle)
    text <cell> <layer>/<datatype> <x> <y> <string>
    inst <cell> <child> <x> <y> r<rotation degrees> m<0|1>
"""
import sys

try:
    import klayout.db as db
except ImportError:  # inside the klayout application
    import pya as db


def lines_of(path):
    layout = db.Layout()
    layout.read(path)
    out = ["dbu %.9g" % layout.dbu]
    for cell in layout.each_cell():
        name = cell.name
        out.append("cell %s" % name)
        for li in layout.layer_indexes():
            info = layout.get_info(li)
            ld = "%d/%d" % (info.layer, info.datatype)
            for shape in cell.shapes(li).each():
                if shape.is_text():
                    t = shape.text
                    out.append("text %s %s %d %d %s" % (name, ld, t.x, t.y, t.string))
                elif shape.is_box():
                    b = shape.box
                    out.append("box %s %s %d %d %d %d" % (name, ld, b.left, b.bottom, b.right, b.top))
                elif shape.is_polygon() or shape.is_simple_polygon():
                    poly = shape.polygon
                    if poly.is_box():
                        b = poly.bbox()
                        out.append("box %s %s %d %d %d %d" % (name, ld, b.left, b.bottom, b.right, b.top))
                    else:
                        pts = " ".join("%d,%d" % (p.x, p.y) for p in poly.each_point_hull())
                        out.append("polygon %s %s %s" % (name, ld, pts))
                else:
                    out.append("other %s %s %s" % (name, ld, str(shape)))
        for inst in cell.each_inst():
            child = layout.cell(inst.cell_index).name
            t = inst.trans
            out.append("inst %s %s %d %d r%d m%d" % (name, child, t.disp.x, t.disp.y, t.angle * 90,
                                                   1 if t.is_mirror() else 0))
    return sorted(out)


def main():
    path = None
    if len(sys.argv) > 1:
        path = sys.argv[1]
    else:
        path = globals().get("gds")
    if not path:
        sys.stderr.write("usage: gds_readback.py FILE.gds\n")
        sys.exit(2)
    for line in lines_of(path):
        print(line)


main()
