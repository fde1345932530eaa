# Probe the kit's SG13_dev PCells: instantiate each requested parameter set once and write every
# drawn shape (bounding boxes, nm, relative to the PCell origin). No geometry decisions here.
# usage: klayout -zz -rd requests=<file> -rd out=<file> -r scripts/probe_pcells.py
# Any failure (unknown PCell or parameter, a value outside the range the PCell declares, a PCell that
# draws nothing because its code raised) is reported as <requests file>:<line>: ... and exits 1;
# the output file is then left as it was.
import os
import re
import sys

import pya

requests_path = requests  # noqa: F821 (set by -rd)
out_path = out  # noqa: F821

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9}


def fail(line_no, what):
    sys.stderr.write(f"{requests_path}:{line_no}: {what}\n")
    sys.exit(1)


def number(text):
    """A PCell value such as '2u' or '10' as a float in SI units, None if it is not a number."""
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([fpnumkMG]?)", text.strip())
    return float(m.group(1)) * SCALE[m.group(2)] if m else None


def check_parameters(line_no, pcell, declaration, params):
    """Names known to the PCell, numbers where the PCell wants numbers, inside its declared range,
    and lengths at least the minimum the PCell declares for them (its Wmin / Lmin parameters)."""
    declared = {p.name: p for p in declaration.get_parameters()}
    for name, value in params.items():
        p = declared.get(name)
        if p is None:
            fail(line_no, f"PCell {pcell} has no parameter '{name}'")
        default_is_number = number(str(p.default)) is not None
        v = number(value)
        if default_is_number and v is None:
            fail(line_no, f"PCell {pcell}: {name}={value} is not a number")
        lo, hi = getattr(p, "min_value", None), getattr(p, "max_value", None)
        if v is not None and lo is not None and v < number(str(lo)):
            fail(line_no, f"PCell {pcell}: {name}={value} is below the PCell's range {lo}..{hi}")
        if v is not None and hi is not None and v > number(str(hi)):
            fail(line_no, f"PCell {pcell}: {name}={value} is above the PCell's range {lo}..{hi}")
        minimum = declared.get(name.upper() + "min") or declared.get(name[:1].upper() + "min")
        if v is not None and minimum is not None and number(str(minimum.default)) is not None:
            if v < number(str(minimum.default)) * (1 - 1e-9):
                fail(line_no, f"PCell {pcell}: {name}={value} is below the PCell's minimum {minimum.name}={minimum.default}")


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    sys.stderr.write("probe_pcells.py: library SG13_dev (technology sg13g2) not found: is KLAYOUT_PATH set to the kit?\n")
    sys.exit(1)
lines_out = []
try:
    request_file = open(requests_path)
except OSError as error:
    sys.stderr.write(f"{requests_path}: cannot open: {error.strerror}\n")
    sys.exit(1)
with request_file:
    for line_no, line in enumerate(request_file, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) < 2:
            fail(line_no, "expected '<key> <pcell> name=value ...'")
        key, pcell = words[0], words[1]
        if any("=" not in w or w.startswith("=") for w in words[2:]):
            fail(line_no, "parameters must be name=value")
        params = dict(w.split("=", 1) for w in words[2:])
        declaration = library.layout().pcell_declaration(pcell)
        if declaration is None:
            fail(line_no, f"PCell {pcell} not found in SG13_dev")
        check_parameters(line_no, pcell, declaration, params)
        cell = layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            fail(line_no, f"PCell {pcell} with {params} could not be created")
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
        if not shapes:
            fail(line_no, f"PCell {pcell} with {params} drew nothing (the PCell's code failed; see its message above)")
        lines_out.append(f"footprint {key}")
        for s in sorted(set(shapes)):
            lines_out.append("shape %d %d %d %d %d %d" % s)
        lines_out.append("end")

tmp = out_path + ".tmp"
with open(tmp, "w") as f:
    f.write("\n".join(lines_out) + "\n")
os.replace(tmp, out_path)
