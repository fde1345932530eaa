# KLayout script (klayout -zz -r wirecap_gds.py -rd out=FILE -rd length=UM): test wires for the wire-capacitance
# bench. Cell `wirecap`: net A, a Metal2 wire (0.20 um, the routed width) alone; net B, the same wire with a Metal2
# neighbour on each side at 0.21 um (net N, as in a dense route); net C, a Metal1 wire (0.16 um) alone; net D, a
# Metal3 wire (0.20 um) alone. Pin labels on datatype 25 (the kit's pin purpose). Wires are far apart (20 um).
import pya

out = out  # noqa: F821  (-rd)
length = float(length)  # noqa: F821
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("wirecap")
L = {"M1": (8, 0), "M1P": (8, 25), "M2": (10, 0), "M2P": (10, 25), "M3": (30, 0), "M3P": (30, 25)}
li = {k: ly.layer(*v) for k, v in L.items()}


def wire(layer, pin, x, w, name):
    top.shapes(li[layer]).insert(pya.DBox(x, 0, x + w, length))
    top.shapes(li[pin]).insert(pya.DBox(x, 0, x + w, length))
    top.shapes(li[pin]).insert(pya.DText(name, x + w / 2, length / 2))


damaged = "no_neighbours" in globals()  # -rd no_neighbours=1: the damaged copy of the dense case
wire("M2", "M2P", 0.0, 0.20, "A")
wire("M2", "M2P", 20.0, 0.20, "B")
if damaged:  # net N only as a far wire: B stands alone
    wire("M2", "M2P", 30.0, 0.20, "N")
else:  # N: one neighbour on each side of B at 0.21 um, joined by a bar above B's end (not touching B)
    xl, xr = 20.0 - 0.21 - 0.20, 20.0 + 0.20 + 0.21
    wire("M2", "M2P", xl, 0.20, "N")
    top.shapes(li["M2"]).insert(pya.DBox(xr, 0, xr + 0.20, length + 0.50))
    top.shapes(li["M2"]).insert(pya.DBox(xl, length, xl + 0.20, length + 0.50))
    top.shapes(li["M2"]).insert(pya.DBox(xl, length + 0.30, xr + 0.20, length + 0.50))
wire("M1", "M1P", 40.0, 0.16, "C")
wire("M3", "M3P", 60.0, 0.20, "D")
ly.write(out)
