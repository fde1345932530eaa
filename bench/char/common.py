"""Pieces of the characterizer (bench/char) on top of bench/common/cellkit.py (the .desc reader, netlists, ngspice
runner, waveforms, shared by the benches): corners, design data (`make size`, `make ft`), the bias cell.
Nothing here names a cell, a pin or a device.
"""
import csv
import glob
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "common"))
from cellkit import *  # noqa: E402,F401,F403
from cellkit import Desc as _KitDesc, DescError  # noqa: E402

SEQ_KINDS = ("latch", "dff", "mux")   # kinds with a clock


class Desc(_KitDesc):
    """The .desc reader of bench/common/cellkit.py, with the characterizer's `mux` kind: a half-rate 2:1
    multiplexer (two data pairs, one clock pair, one output pair; `latched:` names the data input the internal
    latch re-times, shown on the output while the clock is high; the other data input passes while it is low)."""
    KINDS = _KitDesc.KINDS + ("mux",)

    def __init__(self, path):
        super().__init__(path, kinds=self.KINDS)
        self.latched = None
        if self.kind == "mux":
            if not self.clock or self.clock not in self.pins or self.pins[self.clock]["dir"] != "input" \
                    or "pair" not in self.pins[self.clock]:
                raise DescError(f"{self.where('clock')}: a mux needs 'clock:' naming an input pin with its pair")
            data = [p for p, _, _, _ in self.data_inputs()]
            if len(data) != 2 or len(self.outputs()) != 1:
                raise DescError(f"{self.where('kind')}: a mux has two data input pairs and one output pair "
                                f"({len(data)} and {len(self.outputs())} described)")
            self.latched = self.raw.get("latched")
            if self.latched not in data:
                raise DescError(f"{self.where('latched') if 'latched' in self.raw else self.where('kind')}: a mux "
                                f"needs 'latched:' naming the data input its latch re-times (one of {', '.join(data)})")

    def passing(self):
        """mux: the data input that passes while the clock is low (the one not latched)."""
        return next(p for p, _, _, _ in self.data_inputs() if p != self.latched)

    def seq(self):
        return self.kind in SEQ_KINDS

    def capture_input(self):
        """The data input whose value a clock edge captures (latch, dff: the data input; mux: the latched one)."""
        return self.latched if self.kind == "mux" else self.data_inputs()[0][0]

    def clock_active(self):
        """The clock level at which the data inputs drive the cell (latch transparent, mux: latch transparent and
        the passing input selected = clock low); the input-capacitance bench holds the clock there."""
        return 0 if self.kind == "mux" else 1

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
LEVELS_CSV = os.path.join(ROOT, "bench", "ft", "results", "levels.csv")

CORNERS = {
    "typ": ("mos_tt", "hbt_typ", "res_typ", 27, 0),
    "slow": ("mos_ss", "hbt_wcs", "res_wcs", 85, -1),
    "fast": ("mos_ff", "hbt_bcs", "res_bcs", 27, +1),
}
CORNER_ORDER = ["typ", "slow", "fast"]


def bias_cell():
    """The project's bias cell: the one described with kind 'bias' (its hand CDL feeds VB in every bench)."""
    import glob
    found = []
    for p in sorted(glob.glob(os.path.join(ROOT, "cells", "*", "*.desc"))):
        try:
            d = Desc(p)
        except DescError:
            continue
        if d.kind == "bias":
            found.append(d)
    if len(found) != 1:
        raise SystemExit(f"char: {len(found)} cells described with kind 'bias' (one is needed for VB)")
    return found[0]


# ---------------------------------------------------------------- design data (make size, make ft)
def read_sizes(path):
    return {(r["cell"], r["stage"]): r for r in csv.DictReader(open(path))}


def read_budget(path):
    return {r["name"]: float(r["value"]) for r in csv.DictReader(open(path))}


def read_levels():
    return {(r["name"], r["corner"]): float(r["value"]) for r in csv.DictReader(open(LEVELS_CSV))}


def corner_vdd(budget, corner):
    return budget["vdd"] * (1 + CORNERS[corner][4] * budget["supply_tolerance"])


def stated_swing(desc, corner):
    """typ: the stated design swing of the .desc. Other corners: the guaranteed minimum, the swing that switches
    the next HBT pair to 98 % at that corner (hbt_switch_swing, `make ft`), where that corner was measured; else the
    stated design swing."""
    if corner != "typ":
        lv = read_levels()
        if ("hbt_switch_swing", corner) in lv:
            return lv[("hbt_switch_swing", corner)], "`make ft` hbt_switch_swing"
    return desc.swing, "the .desc swing_mV"


if __name__ == "__main__":
    # for the Makefile: common.py logic DESC -> exit 0 if the cell has the logic bench; common.py output DESC -> the
    # positive pin of its first output pair
    _d = Desc(sys.argv[2])
    if sys.argv[1] == "logic":
        sys.exit(0 if "logic" in _d.benches else 1)
    if sys.argv[1] == "output":
        print(_d.outputs()[0][0])
