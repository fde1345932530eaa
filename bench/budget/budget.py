#!/usr/bin/env python3
"""Current budget of a cell from its HAND CDL (cells/<c>/<c>.cdl) at the fast corner (issue 9).

One ngspice process (one thread) simulates the cell's devices with the kit's models at the fast corner
(mos_ff, hbt_bcs, res_bcs, VDD + supply tolerance, 27 C as in the stack benches), its inputs driven at the
levels of its cell description (cells/<c>/<c>.desc):
  hbt       high = VDD, low = VDD - swing (ideal sources; swing_mV of the cell, or of the pin where it says)
  follower  the hbt level through one emitter follower of the kind that drives it in the kit
            (npn13G2 Nx = follower_drive_nx with follower_drive_ma to ground, from `rulegrid size` budget.csv)
for every static input state: all combinations of the differential inputs; sequential cells (latch, dff)
also with both stored values (both clock phases, both data values, both stored values). VB comes from the
bias reference: the rg_bias_1 hand CDL when one is given (--bias-cdl), else today's mirror from sizes.csv
(reference resistor from VDD + diode nMOS).

Each device terminal gets a 0 V sense source. The states are simulated as one transient of piecewise-constant
inputs (each state: preload steps, then the state held); a state's current is the terminal current averaged
over the last half of its hold window, where everything has settled (this equals the DC operating point of
that state; a transient is used so that a latch holds the value it was given instead of a balanced DC point).

Output `<cell>.budget`: comment lines, then `<net> <mA>` for every net of the CDL: the largest |average
current| of any device terminal on that net over all states.

--check: sanity bounds, exit 1 naming what failed:
  every differential output pair swings at least the HBT pair's measured switching swing (levels.csv
  hbt_switch_swing, worst corner) in every state: a CML output must switch the HBT pair it drives
  (a halved load resistor fails this).
  no HBT carries more than ICMAX per emitter (budget.csv icmax_ma_per_emitter) in any state at the fast corner.
"""
import argparse
import csv
import itertools
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "common"))
import cellkit  # noqa: E402

FAST = {"mos": "mos_ff", "hbt": "hbt_bcs", "res": "res_bcs", "temp": 27}
TERMS = {"m": ("d", "g", "s", "b"), "q": ("c", "b", "e", "sub"), "r": ("a", "b", "sub")}
MODELS = {"m": {"sg13_lv_nmos"}, "q": {"npn13G2"}, "r": {"rppd", "rsil", "rhigh"}}
T_EDGE, T_STEP, T_HOLD = 20e-12, 0.4e-9, 1.0e-9


class Fail(Exception):
    pass


def parse_cdl(path):
    """-> (name, pins, devices[(kind, name, nets, model, params)]). Errors name file and line."""
    raw = open(path).read().splitlines()
    lines = []  # (lineno, text) with continuations joined
    for n, t in enumerate(raw, 1):
        t = t.split("$")[0].rstrip()
        if not t.strip() or t.lstrip().startswith("*"):
            continue
        if t.lstrip().startswith("+"):
            if not lines:
                raise Fail(f"{path}:{n}: continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + t.lstrip()[1:])
        else:
            lines.append((n, t.strip()))
    name, pins, devs = None, None, []
    for n, t in lines:
        f = t.split()
        key = f[0].lower()
        if key == ".subckt":
            if name is not None:
                raise Fail(f"{path}:{n}: a second .SUBCKT (one cell per CDL)")
            if len(f) < 2:
                raise Fail(f"{path}:{n}: .SUBCKT without a name")
            name, pins = f[1], f[2:]
        elif key == ".ends":
            break
        elif name is None:
            raise Fail(f"{path}:{n}: device line before .SUBCKT")
        else:
            kind = key[0]
            if kind not in TERMS:
                raise Fail(f"{path}:{n}: unknown device letter '{f[0][0]}' (M, Q, R)")
            nt = len(TERMS[kind])
            if len(f) < nt + 2:
                raise Fail(f"{path}:{n}: {f[0]} needs {nt} nets and a model")
            model = f[nt + 1]
            if model not in MODELS[kind]:
                raise Fail(f"{path}:{n}: {f[0]}: model '{model}' is not one of {sorted(MODELS[kind])}")
            params = {}
            for p in f[nt + 2:]:
                if "=" not in p:
                    raise Fail(f"{path}:{n}: {f[0]}: parameter '{p}' is not name=value")
                k, v = p.split("=", 1)
                params[k.lower()] = v
            devs.append((kind, f[0], f[1:nt + 1], model, params))
    if name is None:
        raise Fail(f"{path}:1: no .SUBCKT")
    if not devs:
        raise Fail(f"{path}:1: .SUBCKT {name} has no device")
    return name, pins, devs


def parse_desc(path):
    """The cell description (docs/cell-description.md) as cellkit reads it, any kind, as a mapping; plus "pairs":
    pair pin -> its true pin."""
    try:
        desc = cellkit.Desc(path, kinds=None)
    except cellkit.DescError as e:
        raise Fail(str(e))
    d = dict(desc.raw, pins=desc.pins)
    d["pairs"] = {a["pair"]: p for p, a in d["pins"].items() if "pair" in a}  # pair pin -> its true pin
    return d


def device_line(kind, name, nets, model, params):
    keep = {"m": ("w", "l", "ng", "m"), "q": ("nx", "le", "we", "m"), "r": ("w", "l", "b", "m")}[kind]
    ps = " ".join(f"{k if k != 'nx' else 'Nx'}={params[k]}" for k in keep if k in params)
    return f"X{name} {' '.join(nets)} {model} {ps}"


def states(desc):
    """-> list of (label, {pin: 0/1} final, preload held value or None), plus list of input pins."""
    ins = [p for p, a in desc["pins"].items() if a.get("dir") == "input"]
    pairs = {a["pair"] for a in desc["pins"].values() if "pair" in a}
    drive = [p for p in ins if p not in pairs]  # the true pin of each pair
    seq = desc["kind"] in ("latch", "dff")
    clock = desc.get("clock")
    if seq and clock not in drive:
        raise Fail(f"{desc['_path']}: sequential cell needs 'clock:' naming an input pin")
    out = []
    for combo in itertools.product((0, 1), repeat=len(drive)):
        st = dict(zip(drive, combo))
        for held in ((0, 1) if seq else (None,)):
            label = " ".join(f"{p}={v}" for p, v in st.items()) + ("" if held is None else f" held={held}")
            out.append((label, st, held))
    return drive, out


def pwl(values, vhigh, vlow):
    """values: list of (t_start, bit) -> PWL string (edges T_EDGE)."""
    pts, last = [], None
    for t, b in values:
        v = vhigh if b else vlow
        if last is None:
            pts.append((0.0, v))
        elif v != last:
            pts.append((t, last))
            pts.append((t + T_EDGE, v))
        last = v
    return "pwl(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in pts) + ")"


def build(a, cell, pins, devs, desc, budget, sizes):
    vdd = budget["vdd"] * (1 + budget["supply_tolerance"])
    swing = float(desc.get("swing_mV", 0)) / 1e3
    drive, sts = states(desc)
    seq = desc["kind"] in ("latch", "dff")
    clock = desc.get("clock")
    # schedule: per state [preload steps] + hold window
    sched = {p: [] for p in drive}
    windows, t = [], 0.0
    for label, st, held in sts:
        if seq:
            for ck in (0, 1, 0, 1):
                for p in drive:
                    sched[p].append((t, ck if p == clock else held))
                t += T_STEP
        for p in drive:
            sched[p].append((t, st[p]))
        windows.append((label, t + T_HOLD / 2, t + T_HOLD))
        t += T_HOLD
    tstop = t
    L = [f"* current budget of {cell} at the fast corner", f".lib cornerMOSlv.lib {FAST['mos']}",
         f".lib cornerHBT.lib {FAST['hbt']}", f".lib cornerRES.lib {FAST['res']}", f".temp {FAST['temp']}",
         ".options method=gear reltol=1e-4"]
    pinset = set(pins)
    for p in pins:
        if p not in desc["pins"] and p not in desc["pairs"]:
            raise Fail(f"{desc['_path']}: CDL pin {p} is not described (pins:)")
    sup = [p for p, x in desc["pins"].items() if x.get("dir") == "power"]
    gnd = [p for p, x in desc["pins"].items() if x.get("dir") == "ground"]
    bias = [p for p, x in desc["pins"].items() if x.get("dir") == "bias"]
    if not sup or not gnd:
        raise Fail(f"{desc['_path']}: needs a power and a ground pin")
    for p in sup:
        L.append(f"Vsup_{p} {p} 0 {vdd:.4f}")
    for p in gnd:
        L.append(f"Vsup_{p} {p} 0 0")
    L.append(f"Vtb_vdd tb_vdd 0 {vdd:.4f}")
    # bias reference
    if bias and desc["kind"] != "bias":
        if a.bias_cdl:
            bname, bpins, bdevs = parse_cdl(a.bias_cdl)
            L.append(f".subckt {bname} {' '.join(bpins)}")
            L += [device_line(*d) for d in bdevs]
            L.append(".ends")
            conn = [("tb_vb" if q == "VB" else "tb_vdd" if q == "VDD" else "0" if q == "VSS" else f"tb_b_{q}")
                    for q in bpins]
            L.append(f"Xtb_bias {' '.join(conn)} {bname}")
            bias_src = f"{a.bias_cdl} (hand CDL)"
        else:
            r = sizes[("rg_bias_1", "mirror reference")]
            L.append(f"Xtb_rref tb_vdd tb_vb 0 {r['extra_kind']} w={float(r['extra_w_um']):.3f}u "
                     f"l={float(r['extra_l_um']):.3f}u")
            L.append(f"Xtb_mref tb_vb tb_vb 0 0 sg13_lv_nmos w={float(r['tail_w_um']):.3f}u "
                     f"l={float(r['tail_l_um']):.3f}u ng={int(r['tail_ng'])}")
            bias_src = "today's mirror (sizes.csv rg_bias_1 'mirror reference': rppd from VDD + diode nMOS)"
        for p in bias:
            L.append(f"Vtb_bias_{p} {p} tb_vb 0")
    else:
        bias_src = "none (the cell is the bias reference)" if desc["kind"] == "bias" else "none"
        for p in bias:
            if desc["kind"] != "bias":
                L.append(f"Vtb_bias_{p} {p} 0 0")
    # inputs
    fnx, fma = int(budget.get("follower_drive_nx", 0)), budget.get("follower_drive_ma", 0.0)
    for p in drive:
        attrs = desc["pins"][p]
        pair = attrs.get("pair")
        level = attrs.get("level", "hbt")
        if level not in ("hbt", "follower"):
            raise Fail(f"{desc['_path']}: pin {p}: level '{level}' (hbt or follower)")
        pswing = float(attrs["swing_mV"]) / 1e3 if "swing_mV" in attrs else swing
        if pswing <= 0:
            raise Fail(f"{desc['_path']}: swing_mV missing or not positive (needed to drive {p})")
        for q, inv in ((p, False), (pair, True)):
            if q is None:
                continue
            sch = [(tt, 1 - b if inv else b) for tt, b in sched[p]]
            src = pwl(sch, vdd, vdd - pswing)
            if level == "hbt":
                L.append(f"Vin_{q} {q} 0 {src}")
            else:
                if fnx < 1 or fma <= 0:
                    raise Fail(f"{a.budget}: follower_drive_nx / follower_drive_ma missing")
                L.append(f"Vin_{q} tb_b_{q} 0 {src}")
                L.append(f"Xtb_ef_{q} tb_vdd tb_b_{q} {q} 0 npn13G2 Nx={fnx}")
                L.append(f"Itb_ef_{q} {q} 0 {fma:.4f}m")
    # the cell, flat, every terminal through a sense source
    nets, sense, hbts = {}, [], []
    for kind, name, dnets, model, params in devs:
        tn = []
        for term, net in zip(TERMS[kind], dnets):
            node = f"s_{name}_{term}"
            vs = f"Vs_{name}_{term}"
            L.append(f"{vs} {net} {node} 0")
            sense.append((vs.lower(), net, name, term))
            nets.setdefault(net, []).append(vs.lower())
            tn.append(node)
        L.append(device_line(kind, name, tn, model, params))
        if kind == "q":
            hbts.append((name, int(params.get("nx", "1")) * int(params.get("m", "1"))))
    vecs = [f"i({s[0]})" for s in sense]
    outs = [p for p, x in desc["pins"].items() if x.get("dir") == "output" and "pair" in x]
    vecs += [f"v({p})" for p in outs + [desc["pins"][p]["pair"] for p in outs]]
    vecs += [f"i(vsup_{p})" for p in sup + gnd]
    L += [".control", "set noaskquit", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          f"tran 5p {tstop:.4e} 0 10p", "wrdata out.dat " + " ".join(vecs), ".endc", ".end"]
    info = dict(vdd=vdd, swing=swing, bias_src=bias_src, states=len(sts), tstop=tstop, outs=outs)
    return "\n".join(L) + "\n", sense, nets, windows, hbts, info


def averages(path, windows):
    rows = [ln.split() for ln in open(path) if ln.strip()]
    head, data = rows[0], [[float(x) for x in r] for r in rows[1:]]
    res = []
    for label, t0, t1 in windows:
        acc, tt = [0.0] * (len(head) - 1), 0.0
        for k in range(1, len(data)):
            ta, tb = data[k - 1][0], data[k][0]
            lo, hi = max(ta, t0), min(tb, t1)
            if hi <= lo:
                continue
            for j in range(1, len(head)):
                acc[j - 1] += (data[k - 1][j] + data[k][j]) / 2 * (hi - lo)
            tt += hi - lo
        if tt <= 0:
            raise Fail(f"{path}: no samples in the window of state '{label}'")
        res.append((label, {h.lower(): v / tt for h, v in zip(head[1:], acc)}))
    return res


def below_switch_swing(sw, min_swing):
    """The sanity bound: an output pair swinging less than the HBT pair's measured switching swing (V)."""
    return min_swing is not None and sw < min_swing


def over_icmax(ic_per_emitter, icmax):
    """An HBT collector current per emitter above the kit's ICMAX (mA); at ICMAX it passes."""
    return bool(icmax) and ic_per_emitter > icmax


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cdl", required=True)
    ap.add_argument("--desc", required=True)
    ap.add_argument("--budget", required=True, help="build/sizing/budget.csv (rulegrid size)")
    ap.add_argument("--sizes", required=True, help="build/sizing/sizes.csv (rulegrid size)")
    ap.add_argument("--levels", required=True, help="bench/ft/results/levels.csv")
    ap.add_argument("--bias-cdl", default=None, help="hand CDL of the bias reference (pins VB VDD VSS ...)")
    ap.add_argument("--spiceinit", required=True)
    ap.add_argument("--workdir", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--check", action="store_true")
    ap.add_argument("--sym", default=None, help="the cell's symbolic source: its net stubs name the terminals of the "
                    "'<device>.<terminal> <mA>' lines (a terminal's own current)")
    a = ap.parse_args()
    try:
        cell, pins, devs = parse_cdl(a.cdl)
        desc = parse_desc(a.desc)
        desc["_path"] = a.desc
        if desc["cell"] != cell:
            raise Fail(f"{a.desc}: cell '{desc['cell']}' but {a.cdl} defines '{cell}'")
        budget = {r["name"]: float(r["value"]) for r in csv.DictReader(open(a.budget))}
        sizes = {(r["cell"], r["stage"]): r for r in csv.DictReader(open(a.sizes))}
        deck, sense, nets, windows, hbts, info = build(a, cell, pins, devs, desc, budget, sizes)
        dat = os.path.join(a.workdir, "out.dat")
        p = cellkit.ngspice(a.workdir, deck, a.spiceinit, stale=("out.dat",))
        if p.returncode != 0 or not os.path.exists(dat) or re.search(r"^(error|fatal)", p.stdout + p.stderr,
                                                                     re.I | re.M):
            why = [ln.strip() for ln in (p.stdout + p.stderr).splitlines()
                   if re.search(r"timestep too small|^error|NaN", ln, re.I)]
            raise Fail(f"{a.workdir}/ngspice.log: ngspice failed on the budget deck of {cell}"
                       + (f": {why[0]}" if why else ""))
        avg = averages(dat, windows)
    except Fail as e:
        print(f"budget: {e}", file=sys.stderr)
        sys.exit(2)
    worst = {}  # net -> (mA, device.terminal, state)
    per_terminal = {}  # (device, net) -> mA: that device's terminal current on that net
    per_named = {}  # (device, CDL terminal name) -> mA: HBT and nMOS terminals keep their names in the layout
    for label, v in avg:
        for vs, net, dev, term in sense:
            i = abs(v[f"i({vs})"]) * 1e3
            if net not in worst or i > worst[net][0]:
                worst[net] = (i, f"{dev}.{term}", label)
            per_terminal[(dev, net)] = max(per_terminal.get((dev, net), 0.0), i)
            per_named[(dev, term)] = max(per_named.get((dev, term), 0.0), i)
    # the symbolic source's stubs name each terminal (net <device>.<terminal> <net>): CDL node order and the
    # layout's terminal names (rppd A = lower head) differ, the net they share does not
    stubs, sym_terms = {}, set()
    if a.sym:
        for n, raw in enumerate(open(a.sym), 1):
            w = raw.split("#")[0].split()
            if len(w) == 3 and w[0] == "net" and "." in w[1]:
                dev, term = w[1].split(".", 1)
                stubs[(dev, w[2])] = term
                sym_terms.add((dev, term))
    for p in pins:  # a pin no device touches (a bias track through the cell) carries nothing here
        worst.setdefault(p, (0.0, "no device", "-"))
    # HBT collector current per emitter (ICMAX is per Nx = 1 emitter)
    hbt_worst = (0.0, "-", "-")
    for label, v in avg:
        for name, nx in hbts:
            ic = abs(v[f"i(vs_{name.lower()}_c)"]) * 1e3 / nx
            if ic > hbt_worst[0]:
                hbt_worst = (ic, name, label)
    supply = {}
    for label, v in avg:
        for k, x in v.items():
            if k.startswith("i(vsup_"):
                supply[k[7:-1]] = max(supply.get(k[7:-1], 0.0), abs(x) * 1e3)
    # sanity bound: every output pair swings at least the measured HBT switching swing in every state
    fails = []
    lv = {}
    for r in csv.DictReader(open(a.levels)):
        if r["name"] == "hbt_switch_swing":
            lv[r["corner"]] = float(r["value"])
    min_swing = max(lv.values()) if lv else None
    swing_seen = {}
    for label, v in avg:
        for q in info["outs"]:
            qn = desc["pins"][q]["pair"]
            sw = abs(v[f"v({q.lower()})"] - v[f"v({qn.lower()})"])
            if q not in swing_seen or sw < swing_seen[q][0]:
                swing_seen[q] = (sw, label)
            if below_switch_swing(sw, min_swing):
                fails.append(f"output {q}/{qn} swings {sw * 1e3:.0f} mV in state '{label}', below the HBT pair's "
                             f"measured switching swing {min_swing * 1e3:.0f} mV (levels.csv hbt_switch_swing)")
    icmax = budget.get("icmax_ma_per_emitter")
    if over_icmax(hbt_worst[0], icmax):
        fails.append(f"HBT {hbt_worst[1]} carries {hbt_worst[0]:.3f} mA per emitter in state '{hbt_worst[2]}' at the fast "
                     f"corner, over ICMAX {icmax:.2f} mA")
    head = [f"# current budget of {cell} (bench/budget/budget.py, generated; do not edit)",
            f"# from the hand CDL {a.cdl} and {a.desc}",
            f"# corner: fast = {FAST['mos']}, {FAST['hbt']}, {FAST['res']}, {FAST['temp']} C, "
            f"VDD = {info['vdd']:.3f} V (VDD + {budget['supply_tolerance'] * 100:.0f} %)",
            f"# inputs: hbt level high = VDD, low = VDD - swing ({info['swing'] * 1e3:.0f} mV"
            + "".join(f", {p} {float(x['swing_mV']):.0f} mV" for p, x in desc["pins"].items() if "swing_mV" in x)
            + f"); follower level through npn13G2 "
            f"Nx={int(budget.get('follower_drive_nx', 0))} at {budget.get('follower_drive_ma', 0):.3f} mA",
            f"# VB: {info['bias_src']}",
            f"# {info['states']} static states (all input combinations"
            f"{', both stored values' if desc['kind'] in ('latch', 'dff') else ''}); each state's current is the "
            f"average over the settled second half of a {T_HOLD * 1e9:.1f} ns hold (= its DC operating point)",
            "# value: largest |average current| of any device terminal on the net over the states (mA)",
            "# '<device>.<terminal> <mA>': that terminal's own largest |average current| (terminal names from the "
            + (a.sym if a.sym else "symbolic source: none given, so no terminal lines") + ")"]
    for net in sorted(worst):
        i, where, label = worst[net]
        head.append(f"#   {net}: {i:.3f} mA at {where}, state '{label}'")
    for s, i in sorted(supply.items()):
        head.append(f"# pin {s} total: {i:.3f} mA (largest over the states)")
    head.append(f"# largest HBT collector current per emitter: {hbt_worst[0]:.3f} mA ({hbt_worst[1]}, state "
                f"'{hbt_worst[2]}')" + (f"; ICMAX {icmax:.2f} mA per emitter" if icmax else ""))
    for q, (sw, label) in sorted(swing_seen.items()):
        head.append(f"# smallest output swing {q}: {sw * 1e3:.0f} mV (state '{label}')")
    body = [f"{net} {worst[net][0]:.4f}" for net in sorted(worst)]
    # HBT (C B E SUB) and nMOS (D G S) terminals by name: two terminals of one device on one net (a diode's C and B,
    # an emitter and the ring both on VSS) each keep their own current. Resistors (whose CDL node order is not
    # the layout's A = lower head) by the net their stub names.
    kinds = {name: kind for kind, name, *_ in devs}
    named = {(dev, term.upper()): i for (dev, term), i in per_named.items() if kinds.get(dev) in ("q", "m")}
    lines = {f"{dev}.{term}": i for (dev, term), i in named.items() if (dev, term) in sym_terms}
    lines.update({f"{dev}.{stubs[(dev, net)]}": i for (dev, net), i in per_terminal.items()
                  if (dev, net) in stubs and kinds.get(dev) == "r"})
    # A resistor the layout draws as series pieces named <CDL name><suffix> (rg_bias_1: RH -> RH1, RH2): each piece's
    # terminals carry the CDL resistor's current (largest of its two terminals).
    rcur = {}
    for (dev, net), i in per_terminal.items():
        if kinds.get(dev) == "r":
            rcur[dev] = max(rcur.get(dev, 0.0), i)
    for dev, term in sorted(sym_terms):
        if dev in kinds:
            continue
        parent = max((r for r in rcur if dev.startswith(r)), key=len, default=None)
        if parent is not None:
            lines[f"{dev}.{term}"] = rcur[parent]
    # A net only the layout has (the joint of a resistor's series pieces, rg_bias_1: RHM, ROM): its wires carry the
    # largest current of the terminals on it, like every other net's.
    inner = {}
    for (dev, net), term in stubs.items():
        if net not in worst and f"{dev}.{term}" in lines:
            inner[net] = max(inner.get(net, 0.0), lines[f"{dev}.{term}"])
    for net, i in sorted(inner.items()):
        head.append(f"#   {net}: {i:.3f} mA (layout-only net: largest of its terminals)")
    body += [f"{net} {i:.4f}" for net, i in sorted(inner.items())]
    body += [f"{k} {v:.4f}" for k, v in sorted(lines.items())]
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    open(a.out, "w").write("\n".join(head + body) + "\n")
    print(f"budget: {cell}: wrote {a.out} ({len(worst)} nets, {info['states']} states)")
    if a.check and fails:
        for f in fails:
            print(f"budget: {cell}: FAIL {f}")
        sys.exit(1)


if __name__ == "__main__":
    main()
