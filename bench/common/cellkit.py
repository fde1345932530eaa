"""Helpers shared by the project's benches (bench/common): the cell description (cells/<c>/<c>.desc,
docs/cell-description.md), netlists (CDL, kpex), ngspice runs (one thread each) and waveform arithmetic.
Nothing here names a cell, a pin or a device. Used by bench/char; a bench imports it with
sys.path.insert(0, <repo>/bench/common); import cellkit.
"""
import json
import os
import re
import shutil
import subprocess
import sys


class DescError(Exception):
    pass


class Desc:
    """cells/<c>/<c>.desc (docs/cell-description.md)."""
    KINDS = ("latch", "dff", "comb", "buffer", "bias", "term")

    def __init__(self, path, kinds=KINDS):
        """kinds: the kinds the caller handles (None: any; the schematic benches take every cell)."""
        self.path = path
        import yaml  # here: the plotting venv imports this module without PyYAML
        try:
            text = open(path).read()
            d = yaml.safe_load(text)
        except (OSError, yaml.YAMLError) as e:
            raise DescError(f"{path}: {e}")  # noqa
        lines = text.splitlines()

        def where(key):
            for i, ln in enumerate(lines, 1):
                if re.match(r"^\s*" + re.escape(str(key)) + r"\s*:", ln):
                    return f"{path}:{i}"
            return f"{path}:1"
        self.where = where
        if not isinstance(d, dict):
            raise DescError(f"{path}:1: not a mapping")
        for k in ("cell", "kind", "pins", "benches"):
            if k not in d:
                raise DescError(f"{path}:1: key '{k}' missing")
        self.raw = d
        self.cell = d["cell"]
        self.kind = d["kind"]
        if kinds is not None and self.kind not in kinds:
            raise DescError(f"{where('kind')}: kind '{self.kind}' is not one of {', '.join(kinds)}")
        self.benches = list(d["benches"])
        for b in self.benches:
            if b not in ("logic", "toggle", "dc"):
                raise DescError(f"{where('benches')}: unknown bench '{b}' (logic, toggle, dc)")
        self.pins = {}       # pin -> dict
        self.pairs = []      # (pos, neg, dir, level)
        for p, v in d["pins"].items():
            v = dict(v or {})
            if v.get("dir") not in ("input", "output", "bias", "power", "ground"):
                raise DescError(f"{where(p)}: pin {p}: dir must be input, output, bias, power or ground")
            if "direction" in v:
                # who drives the pin (issue 20): only a bias pin may say so; its default is input (a tail gate)
                if v["dir"] != "bias":
                    raise DescError(f"{where(p)}: pin {p}: 'direction' is only for bias pins (the direction of a "
                                    f"pin with dir: {v['dir']} is its dir)")
                if v["direction"] not in ("input", "output"):
                    raise DescError(f"{where(p)}: pin {p}: direction must be input or output")
            self.pins[p] = v
            if "pair" in v:
                if v.get("level") not in ("hbt", "follower"):
                    raise DescError(f"{where(p)}: pin {p}: level must be hbt or follower")
                self.pairs.append((p, v["pair"], v["dir"], v["level"]))
        self.clock = d.get("clock")
        if self.kind in ("latch", "dff"):
            if not self.clock or self.clock not in self.pins or self.pins[self.clock]["dir"] != "input":
                raise DescError(f"{where('clock')}: a {self.kind} needs 'clock:' naming an input pin with its pair")
        self.swing = d.get("swing_mV", 0) / 1e3
        self.fanout = list(d.get("fanout", [1]))
        if "logic" in self.benches and not self.swing:
            raise DescError(f"{where('swing_mV')}: a logic cell needs swing_mV")

    def single_ended(self):
        """Every signal pin single-ended: pin -> (pair pos, pair neg, dir, level, polarity +1/-1)."""
        out = {}
        for pos, neg, dr, lv in self.pairs:
            out[pos] = (pos, neg, dr, lv, +1)
            out[neg] = (pos, neg, dr, lv, -1)
        return out

    def inputs(self):
        return [x for x in self.pairs if x[2] == "input"]

    def data_inputs(self):
        return [x for x in self.inputs() if x[0] != self.clock]

    def outputs(self):
        return [x for x in self.pairs if x[2] == "output"]

    def clock_pair(self):
        return next((x for x in self.pairs if x[0] == self.clock), None)

    def pins_of(self, dr):
        return [p for p, v in self.pins.items() if v["dir"] == dr]

    def direction(self, pin):
        """Who drives the pin, as the LEF, Liberty, Verilog and CDL *.PININFO say it: 'input', 'output' or 'inout'
        (power and ground); a bias pin is an input unless described with `direction: output`. None: not a pin."""
        se = self.single_ended()
        v = self.pins.get(pin)
        if v is None and pin in se:
            v = self.pins[se[pin][0]]
        if v is None:
            return None
        if v["dir"] in ("power", "ground"):
            return "inout"
        if v["dir"] == "bias":
            return v.get("direction", "input")
        return v["dir"]

    def check_against_cdl(self, cdl_pins):
        se = self.single_ended()
        named = set(self.pins) | set(se)
        for p in cdl_pins:
            if p not in named:
                raise DescError(f"{self.path}:1: CDL pin {p} is not described")
        for p in named:
            if p not in cdl_pins:
                raise DescError(f"{self.where(p)}: pin {p} is not a pin of the CDL subcircuit")


def logical_lines(path):
    out = []
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def si(v):
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", v)
    if not m:
        raise ValueError(v)
    mult = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(m.group(1)) * mult.get(m.group(2).lower(), 1)


def read_subckt(path, cell):
    """(ports, devices, caps) of .SUBCKT cell: devices as dicts (name, model, nodes, params)."""
    ports, devs, caps, inside = None, [], [], False
    for line in logical_lines(path):
        t = line.split()
        if not t or line.startswith("*"):
            continue
        if t[0].upper() == ".SUBCKT" and t[1] == cell:
            ports, inside = t[2:], True
            continue
        if t[0].upper() == ".ENDS":
            inside = False
            continue
        if not inside:
            continue
        if t[0][0] in "CcRrMmQqXx" and not (t[0][0] in "Cc" and len(t) == 4 and "=" not in line):
            nodes = [x for x in t[1:] if "=" not in x]
            model = nodes.pop()
            params = {k.lower(): v for k, v in (x.split("=", 1) for x in t[1:] if "=" in x)}
            devs.append({"name": t[0], "model": model, "nodes": nodes, "params": params})
        elif t[0][0] in "Cc":
            caps.append((t[0], t[1], t[2], si(t[3])))
    if ports is None:
        raise SystemExit(f"char: no .SUBCKT {cell} in {path}")
    return ports, devs, caps


def cdl_as_spice(path, cell, edit=None):
    """A hand CDL subcircuit as ngspice lines of the kit's device subcircuits (M/Q/R -> X with the parameters the
    models use: w l ng / Nx / w l). edit(device name, parameters) may change a device's parameters (lower-case
    names) before they are written: the damaged copies of the benches."""
    out, inside = [], False
    for n, line in enumerate(logical_lines(path), 1):
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].upper() == ".SUBCKT" and f[1] == cell:
            inside = True
            out.append(f".subckt {cell} {' '.join(f[2:])}")
        elif inside and f[0].upper() == ".ENDS":
            out.append(".ends")
            return out
        elif inside:
            p = {x.split("=")[0].lower(): x.split("=")[1] for x in f if "=" in x}
            words = [w for w in f if "=" not in w]
            if edit:
                edit(f[0], p)
            keep = {"M": ("w", "l", "ng"), "Q": ("nx",), "R": ("w", "l")}.get(f[0][0].upper())
            if keep is None:
                raise SystemExit(f"{path}: device {f[0]}: unknown device letter '{f[0][0]}'")
            out.append(f"X{f[0]} {' '.join(words[1:])} " +
                       " ".join(f"{'Nx' if k == 'nx' else k}={p[k]}" for k in keep if k in p))
    raise SystemExit(f"{path}: no .SUBCKT {cell}")


def clean(node):
    """kpex internal nets are '\\$N': plain ngspice names."""
    return "int" + node[2:] if node.startswith("\\$") else node


def lef_area(path, cell):
    """Area (um2) of MACRO cell from its LEF SIZE line."""
    inside = False
    for i, ln in enumerate(open(path), 1):
        t = ln.split()
        if t[:2] == ["MACRO", cell]:
            inside = True
        elif inside and t and t[0] == "SIZE":
            try:
                return float(t[1]) * float(t[3]), (float(t[1]), float(t[3]))
            except (IndexError, ValueError):
                raise SystemExit(f"{path}:{i}: bad SIZE line")
    raise SystemExit(f"{path}: no SIZE for MACRO {cell}")


def ngspice(d, deck, spiceinit, timeout=3600, stale=()):
    """The project's one ngspice runner: deck as d/deck.cir beside the kit's .spiceinit, `ngspice -b` in d with the
    kit selected and one thread, stdout + stderr into d/ngspice.log. The files named in stale are removed first (an
    output of an earlier run is never read as this one's). Returns the CompletedProcess; the caller judges it."""
    os.makedirs(d, exist_ok=True)
    shutil.copy(spiceinit, os.path.join(d, ".spiceinit"))
    with open(os.path.join(d, "deck.cir"), "w") as f:
        f.write(deck)
    for name in stale:
        if os.path.exists(os.path.join(d, name)):
            os.remove(os.path.join(d, name))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=d, env=env, capture_output=True, text=True,
                       timeout=timeout)
    with open(os.path.join(d, "ngspice.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    return p


def run_ngspice(d, deck, spiceinit, timeout=3600):
    """ngspice() that raises RuntimeError on a non-zero exit or an error line; returns its stdout."""
    p = ngspice(d, deck, spiceinit, timeout)
    bad = [ln for ln in (p.stdout + p.stderr).splitlines() if re.match(r"^\s*(error|fatal)", ln, re.I)]
    if p.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {d}: {(bad or ['exit %d' % p.returncode])[0]}")
    return p.stdout


# The cells' Verilog models include their shared bodies (cells/common/cml_models.vh) from this folder.
MODEL_INCLUDE = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                             "cells", "common")


def iverilog(out, sources, **kw):
    """Icarus compile of sources (a testbench and a cell model) into out, with the models' include folder."""
    return subprocess.run(["iverilog", "-g2012", "-I", MODEL_INCLUDE, "-o", out] + list(sources), **kw)


def read_wrdata(path):
    with open(path) as f:
        names = f.readline().split()
        cols = {n: [] for n in names}
        for line in f:
            v = line.split()
            if len(v) != len(names):
                continue
            for n, x in zip(names, v):
                cols[n].append(float(x))
    return cols


def interp(t, y, x):
    lo, hi = 0, len(t) - 1
    if x <= t[0]:
        return y[0]
    if x >= t[-1]:
        return y[-1]
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[lo]
    return y[lo] + (y[hi] - y[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def crossings(t, y, level=0.0, t0=-1.0, t1=float("inf")):
    """(time, direction) where y crosses level (linear interpolation), between t0 and t1."""
    out = []
    for i in range(1, len(t)):
        if t[i] < t0 or t[i - 1] > t1:
            continue
        a, b = y[i - 1] - level, y[i] - level
        if (a < 0 <= b) or (a >= 0 > b):
            tc = t[i - 1] + (t[i] - t[i - 1]) * (-a / (b - a)) if b != a else t[i]
            if t0 <= tc <= t1:
                out.append((tc, 1 if b > a else -1))
    return out


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in points) + ")"


def diff_pwl(name, pos, neg, hi, lo, events, v0):
    """Two complementary PWL sources: events = [(start time, value, ramp 0-100 %)]; value 1 puts pos at hi."""
    pp, pn = [(0.0, hi if v0 else lo)], [(0.0, lo if v0 else hi)]
    cur = v0
    for t, v, ramp in sorted(events):
        if v == cur:
            continue
        pp += [(t, hi if cur else lo), (t + ramp, hi if v else lo)]
        pn += [(t, lo if cur else hi), (t + ramp, lo if v else hi)]
        cur = v
    return [f"V{name}p {pos} 0 {pwl(pp)}", f"V{name}n {neg} 0 {pwl(pn)}"]


def mean(v):
    return sum(v) / len(v) if v else None


def dump(obj, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as f:
        json.dump(obj, f, indent=1, sort_keys=True)
        f.write("\n")


def die(msg):
    print(msg, file=sys.stderr)
    sys.exit(2)


def device_nodes(w):
    """Nodes and model of an X device line (nodes up to the model name: the first word followed only by k=v)."""
    k = len(w) - 1
    while k > 1 and "=" in w[k]:
        k -= 1
    return w[1:k], w[k]


def merge_parallel(body):
    """Exact reduction of the extracted netlist for speed: kpex writes every finger of a multi-finger nMOS as its
    own device (2344 sg13_lv_nmos in the q = 4 macro). Fingers with the same gate, bulk, parameters and the same
    two diffusion nodes (drain and source either way round, each with its own area/perimeter: the PSP model is
    symmetric) are one device with m = their count (the kit's subcircuit passes m to PSP's mult, which multiplies
    the device's currents and charges: k identical devices in parallel). Capacitors between the same two nodes
    are summed. HBTs and resistors are left as they are. Returns (body, report)."""
    out, groups, caps, order = [], {}, {}, []
    n_mos = n_cap = 0
    for ln in body:
        w = ln.split()
        kind = w[0][0].upper() if w else ""
        if kind == "X":
            nodes, model = device_nodes(w)
            k = len(nodes) + 2
            params = [x.split("=", 1) for x in w[k:]]
            pd_ = dict(params)
            if model.lower() == "sg13_lv_nmos" and len(nodes) == 4 and pd_.get("m", "1") == "1" and "mult" not in pd_:
                d, g, s_, b = nodes
                drain = (d, pd_.get("ad"), pd_.get("pd"))
                source = (s_, pd_.get("as"), pd_.get("ps"))
                rest = tuple(sorted((x, v) for x, v in params if x not in ("ad", "pd", "as", "ps", "m")))
                key = (g, b, tuple(sorted([drain, source])), rest)
                n_mos += 1
                if key not in groups:
                    groups[key] = [w, 0]
                    order.append(("mos", key))
                groups[key][1] += 1
                continue
        elif kind == "C" and len(w) == 4:
            m = re.match(r"^([-+0-9.eE]+)([fpna]?)$", w[3], re.I)
            if m:
                v = float(m.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}[m.group(2).lower()]
                a_, b_ = sorted(w[1:3])
                n_cap += 1
                if a_ == b_:
                    continue
                if (a_, b_) not in caps:
                    caps[(a_, b_)] = [w[0], 0.0]
                    order.append(("cap", (a_, b_)))
                caps[(a_, b_)][1] += v
                continue
        order.append(("line", ln))
    for kind, key in order:
        if kind == "line":
            out.append(key)
        elif kind == "mos":
            w, cnt = groups[key]
            out.append(" ".join(w + ([f"m={cnt}"] if cnt > 1 else [])))
        else:
            name, v = caps[key]
            out.append(f"{name} {key[0]} {key[1]} {v:.6e}")
    return out, f"merged: {n_mos} nMOS fingers -> {len(groups)} devices, {n_cap} capacitors -> {len(caps)}"
