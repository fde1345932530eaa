#!/usr/bin/env python3
"""Schematic-level sanity bench of a cell's hand CDL (issue 11, phase A), driven by the cell description.

Everything is read, nothing typed in: devices from cells/<c>/<c>.cdl, pins, levels, input swings, the clock
and the stated output swing from cells/<c>/<c>.desc, function from cells/<c>/<c>.v (Icarus), supply, VB
reference, limits (BVceo vce_limit, ICMAX icmax_ma_per_emitter) from `make size` (build/sizing/budget.csv,
sizes.csv), the next stage's switching swing from bench/ft/results/levels.csv.

Deck (one ngspice process per corner, typ / slow / fast):
  * VDD from the budget (slow x 0.9, fast x 1.1); VB from the rg_bias_1 hand CDL (--bias-cdl: its operating
    point at the corner, alone, as an ideal source: VB drives gates only), else from today's mirror in
    sizes.csv (reference resistor + diode nMOS), shared by the cell and its loads;
  * the cell flattened at top level (its devices as the kit's model subcircuits), a 0 V source in every HBT
    collector (its current);
  * inputs: ideal differential CML sources, high VDD, low VDD - swing (pin swing_mV), one Vbe lower for
    `level: follower`, EDGE ramps; the clock pin a square wave of period T, high in the first half;
    every other input a fixed pseudo-random bit sequence changing at T/4 and 3T/4;
  * each output pair loaded by FANOUT 1x HBT pairs (the latch with tail's data pair, its tail at VB, its
    loads to VDD): the data input of a 1x CML stage.
Samples: the differential output T/16 before each clock edge (both halves); |V| below 25 % of the stated
swing counts as 'x'. The same events drive the Verilog model under Icarus; samples after WARMUP periods must
be equal.
Checks (FAIL lines, exit 3): bits equal the Verilog model; single-ended swing of every output (mean high minus
mean low level over the samples) >= 90 % of the stated swing at typ and >= the slow corner's HBT switching
swing (levels.csv hbt_switch_swing) at slow and fast; every HBT's Vce < vce_limit over the whole transient;
every HBT's collector current, averaged over each half clock period, <= icmax_ma_per_emitter x Nx.
Loads as the .desc states them (default: FANOUT 1x HBT pairs): `load_ohm: R` puts R from each output to VDD
(an off-chip load, e.g. rg_bufo50_1's 50 ohm); `load: {cell: c, pin: P}` puts FANOUT instances of cell c's hand CDL
on each output pair (P and its pair; c's other inputs held at static levels from c's .desc, its outputs free).
`back_termination_ohm: R0` (with `tolerance_pct`, and `load_ohm`): a second run per corner with load_ohm / 2 gives
each output's resistance from the two swings (sw = I (Ro || R)); it must be within R0 +- tolerance_pct.
Damage (--damage): `swap-clock` exchanges the clock pins of the cell under test (a check must fail);
`swap-input` exchanges the pins of the first data input (the bit check must fail; cells without a clock);
`halve-load` halves the resistance of the first load resistor on an output (the swing check must fail);
`swap-outputs` exchanges the two nets of the first output pair inside the cell (the bit comparison must fail);
`cut-termination` removes every resistor between VDD and the first output, its whole back-termination (the
output-resistance check must fail).
  cdl_bench.py --cell rg_dff_1 --out build/cdlbench/rg_dff_1 [--corners typ slow fast] [--jobs 2]
"""
import argparse
import concurrent.futures
import csv
import json
import os
import random
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "common"))
import cellkit  # noqa: E402

CORNERS = {  # name: (mos, hbt, res, temp, supply factor)
    "typ": ("mos_tt", "hbt_typ", "res_typ", 27, 1.0),
    "slow": ("mos_ss", "hbt_wcs", "res_wcs", 85, 0.9),
    "fast": ("mos_ff", "hbt_bcs", "res_bcs", 27, 1.1),
}
PERIOD = 200e-12   # clock period T (5 GHz): a function check, not a speed figure
EDGE = 20e-12      # 0-100 % ramp of the ideal sources
N_PERIODS = 24
WARMUP = 2         # periods before the first compared sample
STEP = 0.5e-12
SEED = 11
X_FRACTION = 0.25  # |differential sample| below this fraction of the stated swing is 'x'
TYP_SWING_FRACTION = 0.90
TOGGLE_PERIODS = 16  # divide-by-2 run: clock periods simulated; the last TOGGLE_JUDGED are judged
TOGGLE_JUDGED = 8
TOGGLE_GRID_GHZ = [10, 20, 30, 40, 50, 60, 70, 80, 100, 120, 150]
TOGGLE_SWING_FRACTION = 0.90


# ------------------------------------------------------------------ inputs
def read_cdl(path, cell):
    """Pins and devices of .SUBCKT cell: [(name, kind, nodes, params)] with params lower-cased."""
    pins, devs, inside = None, [], False
    for n, line in enumerate(cellkit.logical_lines(path), 1):
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].upper() == ".SUBCKT":
            inside = t[1] == cell
            if inside:
                pins = t[2:]
            continue
        if t[0].upper() == ".ENDS":
            inside = False
            continue
        if not inside:
            continue
        params = {k.lower(): v for k, v in (x.split("=", 1) for x in t[1:] if "=" in x)}
        nodes = [x for x in t[1:] if "=" not in x]
        letter = t[0][0].upper()
        want = {"M": 5, "Q": 5, "R": 4}.get(letter)
        if want is None or len(nodes) != want:
            sys.exit(f"{path}:{n}: device {t[0]}: expected {want} nodes and a model, got {' '.join(nodes)}")
        devs.append((t[0], nodes[-1], nodes[:-1], params))
    if pins is None:
        sys.exit(f"{path}: no .SUBCKT {cell}")
    return pins, devs


def read_desc(path):
    """The cell description as cellkit reads it (any kind), as a plain mapping; the bench also needs swing_mV."""
    try:
        desc = cellkit.Desc(path, kinds=None)
    except cellkit.DescError as e:
        sys.exit(f"cdl_bench: {e}")
    d = dict(desc.raw, pins=desc.pins)
    if "swing_mV" not in d:
        sys.exit(f"{path}: key 'swing_mV' missing")
    return d


def read_csv_rows(path):
    return list(csv.DictReader(open(path)))


# ------------------------------------------------------------------ deck
def instance(prefix, name, model, nodes, params, netmap):
    """One CDL device as the kit's model subcircuit. Returns (lines, hbt record or None)."""
    nn = [netmap(x) for x in nodes]
    p = dict(params)
    m = p.pop("m", "1")
    mult = "" if float(m) == 1 else f" m={m}"
    if model == "npn13G2":
        nx = int(p.get("nx", "1"))
        cint = f"{nn[0]}_{prefix}{name}_ic"
        return ([f"V{prefix}{name}_ic {nn[0]} {cint} 0",
                 f"X{prefix}{name} {cint} {nn[1]} {nn[2]} {nn[3]} npn13G2 Nx={nx}{mult}"],
                {"name": prefix + name, "c": nn[0], "b": nn[1], "e": nn[2], "nx": nx * int(float(m)),
                 "isrc": f"V{prefix}{name}_ic"})
    if model == "sg13_lv_nmos":
        w, l, ng = p["w"], p["l"], p.get("ng", "1")
        return [f"X{prefix}{name} {' '.join(nn)} sg13_lv_nmos w={w} l={l} ng={ng}{mult}"], None
    if model in ("rppd", "rsil", "rhigh"):
        return [f"X{prefix}{name} {' '.join(nn)} {model} w={p['w']} l={p['l']}{mult}"], None
    sys.exit(f"cdl_bench: device {name}: model {model} not known to the bench")


def pwl(times_vals):
    pts = []
    for t, v in times_vals:
        pts.append(f"{t * 1e12:.3f}p {v:.4f}")
    return "pwl(" + " ".join(pts) + ")"


def stimulus(desc):
    """Logical events: clock (t, value) list and, per data input, (t, value) list; sample times."""
    clock = desc.get("clock")
    rnd = random.Random(SEED)
    data_pins = [p for p, d in desc["pins"].items() if d["dir"] == "input" and p != clock]
    events = {p: [] for p in data_pins}
    for p in data_pins:
        v = rnd.randint(0, 1)
        events[p].append((0.0, v))
        for k in range(N_PERIODS):
            for frac in (0.25, 0.75):
                v = rnd.randint(0, 1)
                events[p].append(((k + frac) * PERIOD, v))
    ck = []
    if clock:
        for k in range(N_PERIODS):
            ck += [(k * PERIOD, 1), ((k + 0.5) * PERIOD, 0)]
    samples = []
    for k in range(N_PERIODS):
        for frac in (0.5, 1.0):
            samples.append((k + frac) * PERIOD - PERIOD / 16)
    return clock, ck, events, samples


def source_wave(evs, hi, lo):
    """PWL of a logical event list (ramps of EDGE centred on each event time after the first)."""
    pts = [(0.0, hi if evs[0][1] else lo)]
    cur = evs[0][1]
    for t, v in evs[1:]:
        if v == cur:
            continue
        t0 = t - EDGE / 2
        pts += [(t0, hi if cur else lo), (t0 + EDGE, hi if v else lo)]
        cur = v
    return pts


def load_cell_desc(cells_dir, name):
    path = os.path.join(cells_dir, name, name + ".desc")
    if not os.path.exists(path):
        sys.exit(f"cdl_bench: load cell {name}: no {path}")
    return read_desc(path)


def build(cell, desc, pins, devs, corner, sizes, budget, levels, fanout, damage, bias_cdl=None, bias_vb=None,
          toggle=None, load_half=False, cells_dir="cells"):
    mos, hbt, rlib, temp, fac = CORNERS[corner]
    vdd = budget["vdd"] * fac
    bias = sizes.get(("rg_bias_1", "mirror reference"))  # sizing v1 only; v2 has the rg_bias_1 hand CDL
    rx = sizes[("rg_latcht_1", "latch")]  # the 1x HBT input of the load
    lines = [f"* cdl bench {cell} at {corner}", f".lib cornerMOSlv.lib {mos}", f".lib cornerHBT.lib {hbt}",
             f".lib cornerRES.lib {rlib}", f".temp {temp}", f"vsup vddsrc 0 {vdd:.4f}",
             "vsrc vddsrc vdd 0", "vmeas vdd vdd_dut 0"]
    if bias_cdl:  # VB of the rg_bias_1 hand CDL at this corner (its own operating point: VB feeds gates only)
        lines.append(f"vvb vbn 0 {bias_vb[corner]:.5f}")
    else:  # today's mirror (sizes.csv): reference resistor from VDD + diode nMOS
        if bias is None:
            sys.exit("cdl_bench: sizes.csv has no rg_bias_1 'mirror reference' row: give --bias-cdl")
        lines += [f"Xref vdd vbn 0 {bias['extra_kind']} w={bias['extra_w_um']}u l={bias['extra_l_um']}u",
                  f"Xmref vbn vbn 0 0 sg13_lv_nmos w={bias['tail_w_um']}u l={bias['tail_l_um']}u ng={bias['tail_ng']}"]
    clock, ck, events, samples = stimulus(desc)
    pinmap = {"VDD": "vdd_dut", "VSS": "0", "VB": "vbn"}  # the cell's own VDD pin: its supply current
    dirs = desc["pins"]
    pairs = {}
    for p, d in dirs.items():
        if d["dir"] in ("input", "output"):
            if "pair" not in d:
                sys.exit(f"cdl_bench: pin {p}: no pair in the description")
            pairs[p] = d["pair"]
    for pin in pins:
        if pin not in pinmap:
            pinmap[pin] = "p_" + pin.lower()
    named = set(pins)
    for p, q in pairs.items():
        if p not in named or q not in named:
            sys.exit(f"cdl_bench: pin {p}/{q} of the description is not a pin of the CDL")
    if toggle:  # divide-by-2: the data input pair fed back from the inverted output pair
        data = [p for p, d in dirs.items() if d["dir"] == "input" and p != clock]
        outs = [p for p, d in dirs.items() if d["dir"] == "output"]
        if desc["kind"] != "dff" or len(data) != 1 or len(outs) != 1:
            sys.exit("cdl_bench: --toggle needs a dff with one data input pair and one output pair")
        pinmap[data[0]], pinmap[pairs[data[0]]] = pinmap[pairs[outs[0]]], pinmap[outs[0]]
    dutmap = dict(pinmap)
    if damage == "swap-clock":  # the cell's clock pins exchanged: its latches see the other phase
        c, cn = clock, pairs[clock]
        dutmap[c], dutmap[cn] = pinmap[cn], pinmap[c]
    if damage == "swap-input":  # the first data input's pins exchanged at the cell (inverted data)
        c = next(p for p, d in dirs.items() if d["dir"] == "input" and p != clock)
        cn = pairs[c]
        dutmap[c], dutmap[cn] = pinmap[cn], pinmap[c]
    outputs = [p for p, d in dirs.items() if d["dir"] == "output"]
    if damage == "swap-outputs":  # the cell's first output pair exchanged inside it: its outputs are inverted
        o, on = outputs[0], pairs[outputs[0]]
        dutmap[o], dutmap[on] = pinmap[on], pinmap[o]
    netmap_dut = lambda n: dutmap.get(n, "n_" + n.lower())  # noqa: E731
    hbts = []
    damaged_load = None
    for name, model, nodes, params in devs:
        params = dict(params)
        if damage == "cut-termination" and model in ("rppd", "rsil", "rhigh") and "VDD" in nodes \
                and outputs[0] in nodes:  # every resistor from VDD to the first output (all parallel halves)
            damaged_load = name if damaged_load is None else damaged_load + "+" + name
            continue
        if damage == "halve-load" and damaged_load is None and model in ("rppd", "rsil") \
                and any(n in outputs for n in nodes):
            params["w"] = f"{2 * cellkit.si(params['w']) * 1e6:.3f}u"
            damaged_load = name
        ls, h = instance("d", name, model, nodes, params, netmap_dut)
        lines += ls
        if h:
            hbts.append(h)
    if damage in ("halve-load", "cut-termination") and damaged_load is None:
        sys.exit("cdl_bench: no load resistor on an output to damage")
    # inputs
    for p, d in dirs.items():
        if d["dir"] != "input" or (toggle and p != clock):
            continue
        sw = float(d.get("swing_mV", desc["swing_mV"])) / 1e3
        if toggle:  # trapezoid clock at the toggle frequency, ramps of a quarter period, high first
            hi, lo, t = vdd, vdd - sw, 1.0 / toggle
            lines.append(f"vin_{p.lower()} {pinmap[p]} 0 pulse({hi:.4f} {lo:.4f} {t / 4 * 1e12:.3f}p {t / 4 * 1e12:.3f}p "
                         f"{t / 4 * 1e12:.3f}p {t / 4 * 1e12:.3f}p {t * 1e12:.3f}p)")
            lines.append(f"vin_{pairs[p].lower()} {pinmap[pairs[p]]} 0 pulse({lo:.4f} {hi:.4f} {t / 4 * 1e12:.3f}p "
                         f"{t / 4 * 1e12:.3f}p {t / 4 * 1e12:.3f}p {t / 4 * 1e12:.3f}p {t * 1e12:.3f}p)")
            continue
        shift = levels[("hbt_vbe_balanced", "typ")] if d.get("level") == "follower" else 0.0
        hi, lo = vdd - shift, vdd - shift - sw
        evs = ck if p == clock else events[p]
        lines.append(f"vin_{p.lower()} {pinmap[p]} 0 {pwl(source_wave(evs, hi, lo))}")
        inv = [(t, 1 - v) for t, v in evs]
        q = pairs[p]
        lines.append(f"vin_{q.lower()} {pinmap[q]} 0 {pwl(source_wave(inv, hi, lo))}")
    # loads as the description states them
    if "load_ohm" in desc:
        r = float(desc["load_ohm"]) / (2 if load_half else 1)
        for p in outputs:
            for q in (p, pairs[p]):
                lines.append(f"rload_{q.lower()} vdd {pinmap[q]} {r:.4f}")
    elif "load" in desc:
        lc, lp = desc["load"]["cell"], desc["load"]["pin"]
        ldesc = load_cell_desc(cells_dir, lc)
        lpins, ldevs = read_cdl(os.path.join(cells_dir, lc, lc + ".cdl"), lc)
        lpair = ldesc["pins"][lp]["pair"]
        lines.append(f"* load: {fanout} x {lc}.{lp}/{lpair} per output pair")
        for p in outputs:
            for k in range(fanout):
                tag = f"l{p.lower()}{k}"
                lmap = {lp: pinmap[p], lpair: pinmap[pairs[p]], "VDD": "vdd", "VSS": "0", "VB": "vbn"}
                for q, d in ldesc["pins"].items():  # other inputs static: q high, its pair low
                    if d["dir"] == "input" and q not in lmap and d.get("pair") not in (lp,):
                        sw = float(d.get("swing_mV", ldesc["swing_mV"])) / 1e3
                        shift = levels[("hbt_vbe_balanced", "typ")] if d.get("level") == "follower" else 0.0
                        lines += [f"v{tag}_{q.lower()} {tag}_{q.lower()} 0 {vdd - shift:.4f}",
                                  f"v{tag}_{d['pair'].lower()} {tag}_{d['pair'].lower()} 0 {vdd - shift - sw:.4f}"]
                        lmap[q], lmap[d["pair"]] = f"{tag}_{q.lower()}", f"{tag}_{d['pair'].lower()}"
                for name, model, nodes, params in ldevs:
                    ls, _ = instance(tag, name, model, nodes, params, lambda n, m=lmap, t=tag: m.get(n, f"{t}_{n.lower()}"))
                    lines += ls
    for p in outputs if "load_ohm" not in desc and "load" not in desc else []:
        q = pairs[p]
        for k in range(fanout):
            tag = f"{p.lower()}{k}"
            lines += [f"Xl{tag}a l{tag}cn {pinmap[p]} l{tag}e 0 npn13G2 Nx={rx['nx']}",
                      f"Xl{tag}b l{tag}c {pinmap[q]} l{tag}e 0 npn13G2 Nx={rx['nx']}",
                      f"Xl{tag}t l{tag}e vbn 0 0 sg13_lv_nmos w={rx['tail_w_um']}u l={rx['tail_l_um']}u ng={rx['tail_ng']}",
                      f"Xl{tag}r1 vdd l{tag}c 0 {rx['rl_kind']} w={rx['rl_w_um']}u l={rx['rl_l_um']}u",
                      f"Xl{tag}r2 vdd l{tag}cn 0 {rx['rl_kind']} w={rx['rl_w_um']}u l={rx['rl_l_um']}u"]
    vecs = ["i(vmeas)"] + [f"v({pinmap[p]})" for p in outputs] + [f"v({pinmap[pairs[p]]})" for p in outputs]
    vecs += [f"v({pinmap[p]})" for p, d in dirs.items() if d["dir"] == "input"]
    for h in hbts:
        vecs += [f"v({h['c']})" if h['c'] != "0" else "0", f"v({h['e']})" if h['e'] != "0" else "0",
                 f"i({h['isrc']})"]
    t_end, step = N_PERIODS * PERIOD, STEP
    if toggle:
        vecs = [f"v({pinmap[p]})" for p in outputs] + [f"v({pinmap[pairs[p]]})" for p in outputs]
        t_end, step = TOGGLE_PERIODS / toggle, min(STEP, 1.0 / toggle / 100)
    lines += [".option method=gear", ".control", "set noaskquit", "set num_threads=1", "set wr_singlescale",
              f"tran {step * 1e12:.4f}p {t_end * 1e12:.2f}p 0 {step * 1e12:.4f}p",
              "wrdata out.dat " + " ".join(vecs), ".endc", ".end"]
    info = {"vdd": vdd, "outputs": outputs, "pairs": pairs, "pinmap": pinmap, "hbts": hbts, "samples": samples,
            "clock": clock, "ck": ck, "events": events, "vecs": vecs, "damaged_load": damaged_load}
    return "\n".join(lines) + "\n", info


def bias_levels(bias_cdl, corners, budget, out, spiceinit):
    """VB of the rg_bias_1 hand CDL at each corner: operating point of the bias cell alone (the cells' VB pins
    are gates: no DC load)."""
    bpins, bdevs = bias_cdl
    bmap = {"VB": "vb", "VDD": "vdd", "VSS": "0"}
    vb = {}
    for c in corners:
        mos, hbt, rlib, temp, fac = CORNERS[c]
        lines = [f"* rg_bias_1 VB at {c}", f".lib cornerMOSlv.lib {mos}", f".lib cornerHBT.lib {hbt}",
                 f".lib cornerRES.lib {rlib}", f".temp {temp}", f"vsup vdd 0 {budget['vdd'] * fac:.4f}"]
        for name, model, nodes, params in bdevs:
            lines += instance("b", name, model, nodes, params, lambda n: bmap.get(n, "b_" + n.lower()))[0]
        lines += [".control", "set noaskquit", "set num_threads=1", "op", "print v(vb)", ".endc", ".end"]
        d = os.path.join(out, "bias_" + c)
        run_deck((d, "\n".join(lines) + "\n", spiceinit))
        m = re.search(r"^v\(vb\) = ([-+0-9.eE]+)", open(os.path.join(d, "ngspice.log")).read(), re.M)
        if not m:
            sys.exit(f"cdl_bench: no operating point of the bias cell at {c} (see {d}/ngspice.log)")
        vb[c] = float(m.group(1))
    return vb


def run_deck(task):
    """(folder, deck, spiceinit) -> ngspice's exit code (cellkit's runner; a stale out.dat removed first)."""
    d, deck, spiceinit = task
    return cellkit.ngspice(d, deck, spiceinit, stale=("out.dat",)).returncode


def load_dat(path):
    rows = []
    for line in open(path):
        t = line.split()
        if not t:
            continue
        try:
            rows.append([float(x) for x in t])
        except ValueError:
            continue
    return rows


# ------------------------------------------------------------------ Verilog reference
def verilog_bits(cell, model, desc, info, work):
    """Drive the Verilog model with the same logical events; its first output sampled at the sample times."""
    os.makedirs(work, exist_ok=True)
    clock, ck, events = info["clock"], info["ck"], info["events"]
    pairs, outputs = info["pairs"], info["outputs"]
    ins = [p for p, d in desc["pins"].items() if d["dir"] == "input"]
    evs = []
    for p in ins:
        src = ck if p == clock else events[p]
        for t, v in src:
            evs.append((t, p, v))
    evs.sort(key=lambda e: (e[0], e[1]))
    out = outputs[0]
    tb = ["`timescale 1ps / 1ps", "module tb;"]
    for p in ins:
        tb.append(f"  reg r_{p} = 1'b0;")
    tb.append(f"  wire {', '.join(outputs + [pairs[o] for o in outputs])};")
    conns = []
    for p in ins:
        conns += [f".{p}(r_{p})", f".{pairs[p]}(~r_{p})"]
    for o in outputs:
        conns += [f".{o}({o})", f".{pairs[o]}({pairs[o]})"]
    tb.append(f"  {cell} dut ({', '.join(conns)});")
    tb.append("  integer f;")
    tb.append("  initial begin")
    tb.append('    f = $fopen("vbits.txt", "w");')
    timeline = [(t, "e", p, v) for t, p, v in evs] + [(t, "s", None, None) for t in info["samples"]]
    timeline.sort(key=lambda e: (e[0], e[1]))
    now = 0
    for t, k, p, v in timeline:
        tp = int(round(t * 1e12))
        if tp > now:
            tb.append(f"    #{tp - now};")
            now = tp
        if k == "e":
            tb.append(f"    r_{p} = 1'b{v};")
        else:
            o, on = out, pairs[out]
            tb.append(f"    #0 $fwrite(f, \"%b\\n\", ({o} === 1'b1 && {on} === 1'b0) ? 1'b1 : "
                      f"({o} === 1'b0 && {on} === 1'b1) ? 1'b0 : 1'bx);")
    tb += ["    $fclose(f);", "    $finish;", "  end", "endmodule"]
    open(os.path.join(work, "tb.v"), "w").write("\n".join(tb) + "\n")
    cellkit.iverilog(os.path.join(work, "tb.vvp"), [os.path.join(work, "tb.v"), os.path.abspath(model)], check=True)
    subprocess.run(["vvp", "-n", "tb.vvp"], cwd=work, check=True, capture_output=True)
    return "".join(ln.strip() for ln in open(os.path.join(work, "vbits.txt")) if ln.strip())


# ------------------------------------------------------------------ checks
def evaluate(cell, desc, corner, info, rows, budget, levels, vbits):
    msgs, res = [], {"corner": corner}
    ts = [r[0] for r in rows]
    col = {v: i + 1 for i, v in enumerate(info["vecs"])}
    series = lambda v: [r[col[v]] for r in rows] if v in col else [0.0] * len(rows)  # noqa: E731
    stated = float(desc["swing_mV"]) / 1e3
    pm = info["pinmap"]
    res["supply_ma"] = -sum(series("i(vmeas)")) / len(rows) * 1e3 if rows else 0.0
    res["supply_ma"] = abs(res["supply_ma"])
    first = WARMUP * 2
    for o in info["outputs"]:
        vp, vn = series(f"v({pm[o]})"), series(f"v({pm[info['pairs'][o]]})")
        bits, hi_p, lo_p, hi_n, lo_n = "", [], [], [], []
        for t in info["samples"]:
            a, b = cellkit.interp(ts, vp, t), cellkit.interp(ts, vn, t)
            dv = a - b
            if abs(dv) < X_FRACTION * stated:
                bits += "x"
            elif dv > 0:
                bits += "1"
                hi_p.append(a)
                lo_n.append(b)
            else:
                bits += "0"
                lo_p.append(a)
                hi_n.append(b)
        res.setdefault("bits", {})[o] = bits
        for name, hi, lo in ((o, hi_p, lo_p), (info["pairs"][o], hi_n, lo_n)):
            sw = (sum(hi) / len(hi) - sum(lo) / len(lo)) if hi and lo else 0.0
            res.setdefault("swing_mv", {})[name] = round(sw * 1e3, 1)
            need = TYP_SWING_FRACTION * stated if corner == "typ" else levels[("hbt_switch_swing", "slow")]
            res.setdefault("swing_need_mv", {})[name] = round(need * 1e3, 1)
            if sw < need:
                msgs.append(f"FAIL {cell} {corner}: swing of {name} {sw * 1e3:.0f} mV < {need * 1e3:.0f} mV")
    o = info["outputs"][0]
    sb = res["bits"][o]
    diff = [i for i in range(first, len(sb)) if sb[i] != vbits[i]]
    res["bits_compared"] = len(sb) - first
    res["bits_differing"] = len(diff)
    res["spice_bits"], res["verilog_bits"] = sb, vbits
    if diff:
        msgs.append(f"FAIL {cell} {corner}: {len(diff)} of {len(sb) - first} sampled bits differ from the "
                    f"Verilog model (first at {info['samples'][diff[0]] * 1e12:.0f} ps: spice {sb[diff[0]]}, "
                    f"verilog {vbits[diff[0]]})")
    # HBT Vce over the whole run, collector current averaged per half period
    half = PERIOD / 2
    worst_vce, worst_i = (0.0, ""), (0.0, "")
    for h in info["hbts"]:
        vc = series(f"v({h['c']})") if h["c"] != "0" else [0.0] * len(rows)
        ve = series(f"v({h['e']})") if h["e"] != "0" else [0.0] * len(rows)
        ic = series(f"i({h['isrc']})")
        vce = max(c - e for c, e in zip(vc, ve))
        if vce > worst_vce[0]:
            worst_vce = (vce, h["name"])
        if vce >= budget["vce_limit"]:
            msgs.append(f"FAIL {cell} {corner}: {h['name']} Vce {vce:.3f} V >= {budget['vce_limit']:.2f} V")
        best = 0.0
        k = 0
        while (k + 1) * half <= ts[-1] + 1e-15:
            s, e = k * half, (k + 1) * half
            idx = [i for i, t in enumerate(ts) if s <= t < e]
            if len(idx) > 1:
                area = sum((ts[i + 1] - ts[i]) * (ic[i] + ic[i + 1]) / 2 for i in idx[:-1])
                best = max(best, area / (ts[idx[-1]] - ts[idx[0]]))
            k += 1
        lim = budget["icmax_ma_per_emitter"] * h["nx"] / 1e3
        if best / h["nx"] > worst_i[0]:
            worst_i = (best / h["nx"], h["name"])
        if best > lim:
            msgs.append(f"FAIL {cell} {corner}: {h['name']} collector current {best * 1e3:.2f} mA > ICMAX "
                        f"{budget['icmax_ma_per_emitter']:.2f} mA x Nx={h['nx']}")
    res["vce_max"] = {"value": round(worst_vce[0], 3), "device": worst_vce[1]}
    res["ic_max_per_emitter_ma"] = {"value": round(worst_i[0] * 1e3, 2), "device": worst_i[1]}
    return msgs, res


def toggle_ok(rows, freq, stated):
    """A divide-by-2 passes when, over the last TOGGLE_JUDGED clock periods, Q - QN changes sign once per clock
    period and every half cycle of the output reaches TOGGLE_SWING_FRACTION of the stated swing."""
    t_per = 1.0 / freq
    t0 = (TOGGLE_PERIODS - TOGGLE_JUDGED) * t_per
    pts = [(r[0], r[1] - r[2]) for r in rows if r[0] >= t0]
    if len(pts) < 10:
        return False, "no data"
    flips, peaks, cur, peak = 0, [], pts[0][1] > 0, 0.0
    for t, v in pts:
        if (v > 0) != cur:
            flips += 1
            peaks.append(peak)
            cur, peak = v > 0, 0.0
        peak = max(peak, abs(v))
    inner = peaks[1:]  # the first half cycle is cut by the window
    low = min(inner) if inner else 0.0
    ok = abs(flips - TOGGLE_JUDGED) <= 1 and inner and low >= TOGGLE_SWING_FRACTION * stated
    return bool(ok), f"{flips} output transitions in {TOGGLE_JUDGED} clock periods, smallest half-cycle peak {low * 1e3:.0f} mV"


def toggle_sweep(a, desc, pins, devs, sizes, budget, levels, bias_cdl, bias_vb):
    """Highest passing clock rate of the divide-by-2 per corner: the grid upwards until a rate fails, then
    bisection to 1 GHz. Schematic only (no wiring parasitics): an upper bound for the extracted figure."""
    stated = float(desc["swing_mV"]) / 1e3
    result = {}

    def run(corner, ghz):
        deck, _ = build(a.cell, desc, pins, devs, corner, sizes, budget, levels, a.fanout, None, bias_cdl, bias_vb,
                        toggle=ghz * 1e9)
        d = os.path.join(a.out, f"toggle_{corner}_{ghz}")
        if run_deck((d, deck, a.spiceinit)) != 0 or not os.path.exists(os.path.join(d, "out.dat")):
            return False, "ngspice failed"
        return toggle_ok(load_dat(os.path.join(d, "out.dat")), ghz * 1e9, stated)

    def sweep(corner):
        last_ok, first_bad, notes = None, None, {}
        for g in TOGGLE_GRID_GHZ:
            ok, note = run(corner, g)
            notes[g] = note
            if ok:
                last_ok = g
            else:
                first_bad = g
                break
        if last_ok is None:
            return corner, None, first_bad, notes
        if first_bad is None:
            return corner, last_ok, None, notes
        lo, hi = last_ok, first_bad
        while hi - lo > 1:
            mid = (lo + hi) // 2
            ok, note = run(corner, mid)
            notes[mid] = note
            lo, hi = (mid, hi) if ok else (lo, mid)
        return corner, lo, hi, notes

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        for corner, best, bad, notes in ex.map(sweep, a.corners):
            result[corner] = {"highest_pass_ghz": best, "first_fail_ghz": bad}
            print(f"{a.cell} {corner} FO{a.fanout} divide-by-2 (schematic): highest passing clock "
                  f"{best if best is not None else '-'} GHz, first failing {bad if bad is not None else '-'} GHz"
                  + (f" ({notes[bad]})" if bad in notes else ""))
    json.dump(result, open(os.path.join(a.out, f"toggle_fo{a.fanout}.json"), "w"), indent=1)
    return 0 if all(r["highest_pass_ghz"] for r in result.values()) else 3


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", required=True)
    ap.add_argument("--cells-dir", default="cells")
    ap.add_argument("--sizing", default="build/sizing")
    ap.add_argument("--levels", default="bench/ft/results/levels.csv")
    ap.add_argument("--spiceinit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                        "ihp-sg13g2/libs.tech/ngspice/.spiceinit"))
    ap.add_argument("--out", required=True)
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    ap.add_argument("--fanout", type=int, default=1)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--model", default=None, help="Verilog model (default cells/<c>/<c>.v)")
    ap.add_argument("--bias-cdl", default=None, help="hand CDL of rg_bias_1 (VB source); else today's mirror")
    ap.add_argument("--damage", choices=["swap-clock", "swap-input", "halve-load", "swap-outputs", "cut-termination"],
                    default=None)
    ap.add_argument("--toggle", action="store_true", help="dff: divide-by-2 sweep, highest passing clock rate")
    a = ap.parse_args()
    cdir = os.path.join(a.cells_dir, a.cell)
    desc = read_desc(os.path.join(cdir, a.cell + ".desc"))
    pins, devs = read_cdl(os.path.join(cdir, a.cell + ".cdl"), a.cell)
    sizes = {(r["cell"], r["stage"]): r for r in read_csv_rows(os.path.join(a.sizing, "sizes.csv"))}
    budget = {r["name"]: float(r["value"]) for r in read_csv_rows(os.path.join(a.sizing, "budget.csv"))}
    for key in ("vdd", "vce_limit", "icmax_ma_per_emitter"):
        if key not in budget:
            sys.exit(f"cdl_bench: {a.sizing}/budget.csv has no {key} (make size)")
    levels = {(r["name"], r["corner"]): float(r["value"]) for r in read_csv_rows(a.levels)}
    if a.damage == "swap-clock" and not desc.get("clock"):
        sys.exit("cdl_bench: swap-clock on a cell without a clock")
    bias_cdl = read_cdl(a.bias_cdl, "rg_bias_1") if a.bias_cdl else None
    if bias_cdl and sorted(bias_cdl[0]) != ["VB", "VDD", "VSS"]:
        sys.exit(f"cdl_bench: {a.bias_cdl}: pins {bias_cdl[0]}, expected VB VDD VSS")
    os.makedirs(a.out, exist_ok=True)
    bias_vb = bias_levels(bias_cdl, a.corners, budget, a.out, a.spiceinit) if bias_cdl else None
    if a.toggle:
        return toggle_sweep(a, desc, pins, devs, sizes, budget, levels, bias_cdl, bias_vb)
    tasks, infos = [], {}
    rterm = "back_termination_ohm" in desc
    if rterm and "load_ohm" not in desc:
        sys.exit(f"cdl_bench: {a.cell}.desc: back_termination_ohm needs load_ohm")
    half = {}
    for c in a.corners:
        deck, info = build(a.cell, desc, pins, devs, c, sizes, budget, levels, a.fanout, a.damage, bias_cdl, bias_vb,
                           cells_dir=a.cells_dir)
        d = os.path.join(a.out, c)
        tasks.append((d, deck, a.spiceinit))
        infos[c] = (d, info)
        if rterm:  # the same run into load_ohm / 2: the output resistance from the two swings
            deck, info = build(a.cell, desc, pins, devs, c, sizes, budget, levels, a.fanout, a.damage, bias_cdl, bias_vb,
                               load_half=True, cells_dir=a.cells_dir)
            half[c] = (os.path.join(a.out, c + "-half"), info)
            tasks.append((half[c][0], deck, a.spiceinit))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        rcs = dict(zip([t[0] for t in tasks], ex.map(run_deck, tasks)))
    any_info = next(iter(infos.values()))[1]
    vbits = verilog_bits(a.cell, a.model or os.path.join(cdir, a.cell + ".v"), desc, any_info,
                         os.path.join(a.out, "verilog"))
    bad, results = 0, []
    for c, (d, info) in infos.items():
        rc = rcs[d]
        dat = os.path.join(d, "out.dat")
        if rc != 0 or not os.path.exists(dat):
            print(f"FAIL {a.cell} {c}: ngspice failed (see {d}/ngspice.log)")
            bad += 1
            continue
        msgs, res = evaluate(a.cell, desc, c, info, load_dat(dat), budget, levels, vbits)
        res["fanout"] = a.fanout
        results.append(res)
        sw = ", ".join(f"{k} {v:.0f}" for k, v in res["swing_mv"].items())
        print(f"{a.cell} {c} FO{a.fanout}: supply {res['supply_ma']:.2f} mA; swing (mV) {sw}; "
              f"bits {res['bits_compared'] - res['bits_differing']}/{res['bits_compared']} equal; "
              f"max Vce {res['vce_max']['value']:.3f} V ({res['vce_max']['device']}); "
              f"max Ic/emitter {res['ic_max_per_emitter_ma']['value']:.2f} mA ({res['ic_max_per_emitter_ma']['device']})")
        if rterm:
            hd, hinfo = half[c]
            hdat = os.path.join(hd, "out.dat")
            if rcs[hd] != 0 or not os.path.exists(hdat):
                msgs.append(f"FAIL {a.cell} {c}: ngspice failed (see {hd}/ngspice.log)")
            else:
                _, hres = evaluate(a.cell, desc, c, hinfo, load_dat(hdat), budget, levels, vbits)
                rl, r0 = float(desc["load_ohm"]), float(desc["back_termination_ohm"])
                tol = float(desc.get("tolerance_pct", 20)) / 100
                res["output_ohm"] = {}
                for name, sw in res["swing_mv"].items():
                    sw2 = hres["swing_mv"].get(name, 0.0)
                    # sw = I (Ro || R): 1/sw = (1/Ro + 1/R) / I, for R = rl and rl / 2
                    if sw <= 0 or sw2 <= 0 or sw2 >= sw:
                        msgs.append(f"FAIL {a.cell} {c}: output resistance of {name}: swings {sw:.0f} / {sw2:.0f} mV")
                        continue
                    cur = (1 / rl) / (1 / sw2 - 1 / sw)
                    inv = (1 / sw) * cur - 1 / rl
                    ro = 1 / inv if inv > 0 else float("inf")
                    res["output_ohm"][name] = round(ro, 1)
                    if not abs(ro - r0) <= tol * r0:
                        msgs.append(f"FAIL {a.cell} {c}: output resistance of {name} {ro:.1f} ohm, stated "
                                    f"{r0:.0f} ohm +- {tol * 100:.0f} %")
                print(f"{a.cell} {c}: output resistance (ohm, swings into {desc['load_ohm']} and "
                      f"{float(desc['load_ohm']) / 2:g} ohm) " + ", ".join(f"{k} {v:.1f}" for k, v in res["output_ohm"].items()))
        for m in msgs:
            print(m)
        bad += bool(msgs)
    json.dump(results, open(os.path.join(a.out, "result.json"), "w"), indent=1)
    print(f"cdl bench {a.cell}{' (damage ' + a.damage + ')' if a.damage else ''}: "
          f"{'FAIL' if bad else 'pass'} ({len(results)} corners simulated)")
    return 3 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
