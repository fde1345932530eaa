"""ngspice benches of the characterizer (bench/char): decks built from the .desc, the extracted netlist and the
design data; each run is its own ngspice process with one thread. See bench/char/README.md for the method.
"""
import math
import os
import random

import common as C
import verilog

# Bench settings (stimulus and measurement grid, not rules or limits of the process).
SRC_RAMP = 20e-12          # 0-100 % ramp of the stimulus in the bit pattern and the setup/hold scans
BIT_T = 400e-12            # slot of the bit pattern (clock period of sequential cells)
N_SLOTS = 33               # slots of the bit pattern; the first is warm-up (not sampled)
SEED = 10                  # bit-pattern seed
TRANS_PS = [5.0, 15.0, 30.0, 60.0]      # NLDM input transition axis, 10-90 %
LOADS_FF = [2.0, 15.0, 40.0, 80.0]      # NLDM output load axis, per single-ended output pin
CI_POINT = (1, 1)          # table point the datasheet shows (transition index, load index)
# Loads CI re-simulates every arc at, every input transition (bench/char/libverify.py): all of the grid. The deck is
# the full run's (same transitions in the same order; each load is its own transient), on the extracted netlist with
# its identical parallel fingers merged (Cell.prep(merge=True): the same circuit, ngspice's time steps differ), so the
# re-simulated entries equal the table's within about 1 % unless the table is wrong.
CI_LOADS = (0, 1, 2, 3)
EDGE_GAP = 300e-12         # time between two measured edges
AC_FREQ = 1e9              # input capacitance: Im(I)/(2 pi f V) at this frequency
SCAN_PS = [x * 2.0 for x in range(-10, 16)]   # setup/hold offsets scanned, ps
SCAN_CYCLE = 500e-12
TOGGLE_GRID = [2, 5, 10, 20, 30, 40, 50, 60, 80, 100, 120, 160]  # GHz, then bisection to 1 GHz
TOGGLE_WARM, TOGGLE_MEAS = 6, 12
TOGGLE_KICK_EDGE, TOGGLE_KICK_RETRY_EDGE = 5e-12, 10e-12   # start-up current pulse edges (s); the retry's
SAMPLE_X = 0.25            # |differential output| below this fraction of the stated swing samples as 'x'


# ---------------------------------------------------------------- the cell under characterization
class Cell:
    def __init__(self, a):
        self.a = a
        self.desc = C.Desc(a.desc)
        self.name = self.desc.cell
        self.cdl_pins, self.cdl_devs, _ = C.read_subckt(a.cdl, self.name)
        self.desc.check_against_cdl(self.cdl_pins)
        self.sizes = C.read_sizes(a.sizes)
        self.budget = C.read_budget(a.budget)
        self.out = a.out
        self.spiceinit = a.spiceinit
        self.dut = os.path.join(self.out, "dut.sp")
        self.runs = set()   # (corner, run folder) of every bench run of this process (run_conditions reads them)
        self.se = self.desc.single_ended()
        # VB from the bias cell's hand CDL; follower-level pins through the sizing's clock follower
        bd = C.bias_cell()
        self.bias_name = bd.cell
        self.bias_lines = C.cdl_as_spice(os.path.join(C.ROOT, "cells", bd.cell, f"{bd.cell}.cdl"), bd.cell)
        bports, _, _ = C.read_subckt(os.path.join(C.ROOT, "cells", bd.cell, f"{bd.cell}.cdl"), bd.cell)
        role = {"bias": "vbn", "power": "vdd", "ground": "0"}
        self.bias_inst = f"Xbias {' '.join(role[bd.pins[p]['dir']] for p in bports)} {bd.cell}"
        fol = [r for (c, s), r in self.sizes.items() if s.startswith("clock followers") and int(r["nx_ef"]) > 0]
        tails = [float(r["tail_l_um"]) for r in self.sizes.values() if float(r["tail_l_um"] or 0) > 0]
        if not fol or not tails:
            raise SystemExit(f"char: {a.sizes}: no 'clock followers' stage or no tail length")
        # the clock followers of the cell's own drive (rg_latcht_2 is clocked like rg_dff_2: the fast drive's
        # followers); the first such stage where no cell of that drive has one
        drive = self.name.rsplit("_", 1)[-1]
        same = [r for r in fol if str(r.get("cell", "")).rsplit("_", 1)[-1] == drive]
        self.fol = (same or fol)[0]
        self.tail_l = tails[0]

    # -- netlist
    def prep(self, damage=None, merge=False):
        """Sanitised copy of the extracted netlist; damage 'halve-rl': the resistor from the supply to the first
        output pin at m=2 (half its value); an output behind an emitter follower has none: then the first load
        resistor from a supply (the follower's base node swings half as much, and so does the output). merge: kpex's
        identical parallel nMOS fingers as one device with m and parallel capacitors summed (cellkit.merge_parallel:
        the same circuit, several times faster to simulate; CI's runs)."""
        ports, devs, caps = C.read_subckt(self.a.pex, self.name)
        for p in self.cdl_pins:
            if p not in ports:
                raise SystemExit(f"char: {self.a.pex}: extracted {self.name} lacks pin {p}")
        hbts = [{"name": d["name"], "c": C.clean(d["nodes"][0]), "e": C.clean(d["nodes"][2])}
                for d in devs if d["model"].lower().startswith("npn")]
        power = set(self.desc.pins_of("power"))
        # the first output pin; a cell without outputs (termination): its first input pin
        outs = [p for p, n, _, _ in (self.desc.outputs() or self.desc.inputs())] or self.desc.pins_of("bias")
        res = [d for d in devs if d["model"].lower() in ("rppd", "rsil", "rhigh")]
        target = None
        if damage == "halve-rl":
            if not outs:
                raise SystemExit("char: damage halve-rl needs an output pin")
            target = next((d for d in res if set(d["nodes"][:2]) == {outs[0]} | (set(d["nodes"][:2]) & power)
                           and set(d["nodes"][:2]) & power), None)
            if target is None:  # an output behind a follower (rg_bufdat_1): the first load resistor from a supply
                target = next((d for d in res if set(d["nodes"][:2]) & power
                               and not set(d["nodes"][:2]) <= power), None)
            if target is None:
                raise SystemExit(f"char: no resistor from a supply pin to {outs[0]} (nor any load resistor) in {self.a.pex}")
        swap = {}
        if damage == "swap-inputs":
            # the first two data input pairs exchanged at the subcircuit's ports (pos with pos, neg with neg)
            di = self.desc.data_inputs()
            if len(di) < 2:
                raise SystemExit("char: damage swap-inputs needs two data input pairs")
            (a1, a2, _, _), (b1, b2, _, _) = di[0], di[1]
            swap = {a1: b1, b1: a1, a2: b2, b2: a2}
        lines = []
        for line in C.logical_lines(self.a.pex):
            t = line.split()
            if swap and t and t[0].upper() == ".SUBCKT" and len(t) > 1 and t[1] == self.name:
                line = " ".join(t[:2] + [swap.get(x, x) for x in t[2:]])
                lines.append(line)
                continue
            if t and not line.startswith("*") and t[0][0] in "XxCc":
                rest = [C.clean(x) for x in t[1:]]
                if target is not None and t[0] == target["name"]:
                    rest = [x for x in rest if not x.lower().startswith("m=")] + ["m=2"]
                line = " ".join([t[0].replace("$", "d")] + rest)
            lines.append(line)
        merged = ""
        if merge:   # CI: identical parallel nMOS fingers as one device with m, parallel capacitors summed
            lines, merged = C.merge_parallel(lines)
            merged = f" ({merged})"
        fn = self.dut if damage is None else os.path.join(self.out, f"dut_{damage}.sp")
        os.makedirs(self.out, exist_ok=True)
        with open(fn, "w") as f:
            f.write(f"* {self.name}: {self.a.pex}, sanitised by bench/char"
                    + (f" (DAMAGED: {target['name']} ({' '.join(target['nodes'][:2])}) halved)" if target else "")
                    + (f" (DAMAGED: ports {', '.join(f'{k}<->{v}' for k, v in list(swap.items())[::2])} swapped)"
                       if swap else "") + merged + "\n")
            f.write("\n".join(lines) + "\n")
        self.ports = ports
        self.hbts = hbts
        self.dut = fn
        return fn

    def load_ports(self):
        ports, devs, _ = C.read_subckt(self.a.pex, self.name)
        self.ports = ports
        self.hbts = [{"name": d["name"], "c": C.clean(d["nodes"][0]), "e": C.clean(d["nodes"][2])}
                     for d in devs if d["model"].lower().startswith("npn")]

    # -- deck pieces
    def head(self, corner, dut_file=None):
        mos, hbt, res, temp, _ = C.CORNERS[corner]
        vdd = C.corner_vdd(self.budget, corner)
        return vdd, [
            f"* {self.name} bench (bench/char), corner {corner}",
            f".lib cornerMOSlv.lib {mos}", f".lib cornerHBT.lib {hbt}", f".lib cornerRES.lib {res}",
            f".temp {temp}", f".include {os.path.abspath(dut_file or self.dut)}", f"Vsup vdd 0 {vdd:.4f}",
            f"* tail bias VB: {self.bias_name}'s hand CDL"] + self.bias_lines + [self.bias_inst]

    def inst(self, name, conn, supply="vdd"):
        nodes = []
        for p in self.ports:
            if p in conn:
                nodes.append(conn[p])
            elif self.desc.pins.get(p, {}).get("dir") == "bias":
                nodes.append("vbn")
            elif self.desc.pins.get(p, {}).get("dir") == "power":
                nodes.append(supply)
            else:      # ground, and a substrate port if kpex wrote one: tied to VSS
                nodes.append("0")
        return f"X{name} {' '.join(nodes)} {self.name}"

    def vce_vectors(self, inst, conn, supply):
        """[(device label, collector vector, emitter vector)] of every HBT of one instance (None: ground)."""
        line = self.inst(inst, conn, supply).split()[1:-1]
        pm = dict(zip(self.ports, line))
        out = []
        for h in self.hbts:
            def vec(n):
                if n in pm:
                    return None if pm[n] == "0" else f"v({pm[n]})"
                return f"v(x{inst.lower()}.{n.lower()})"
            out.append((f"{inst}.{h['name']}", vec(h["c"]), vec(h["e"])))
        return out

    def pin_swing(self, pos):
        """The swing that drives an input pair: its pin's swing_mV, else swing_hbt (hbt) / swing_mos (follower)."""
        v = self.desc.pins.get(pos, {})
        if v.get("swing_mV"):
            return v["swing_mV"] / 1e3
        return self.budget["swing_hbt"] if v.get("level") == "hbt" else self.budget["swing_mos"]

    def follower_swings(self):
        return sorted({self.pin_swing(p) for p, _, _, lv in self.desc.inputs() if lv == "follower"})

    def levels(self, corner, lv):
        """(high, low) of every input pair (by its positive pin) at this corner; lv = the follower op result.
        'hbt': the CML output level (VDD, VDD - swing_hbt)."""
        vdd = C.corner_vdd(self.budget, corner)
        out = {"hbt": (vdd, vdd - self.budget["swing_hbt"])}
        for pos, _, _, level in self.desc.inputs():
            sw = self.pin_swing(pos)
            out[pos] = (vdd, vdd - sw) if level == "hbt" else (lv["fol_hi"], lv[f"fol_lo_{sw * 1e3:.0f}"])
        return out

    def run_dir(self, corner, name):
        d = os.path.join(self.out, corner, name)
        self.runs.add((corner, d))
        return d

    def run_conditions(self):
        """{corner: conditions} that this process's ngspice runs actually ran at (deck_conditions of every run
        folder it used that holds a deck): each key's one value, or the sorted list of the values where the runs
        of a corner disagree; 'runs': how many decks were read."""
        out = {}
        for corner, d in sorted(self.runs):
            if not os.path.exists(os.path.join(d, "deck.cir")):
                continue   # (a folder of an Icarus run)
            c = out.setdefault(corner, {"runs": 0})
            c["runs"] += 1
            for k, v in deck_conditions(d).items():
                c.setdefault(k, set()).add(v)
        return {corner: {k: (v if k == "runs" else next(iter(v)) if len(v) == 1 else sorted(v, key=str))
                         for k, v in c.items()} for corner, c in out.items()}


# the kit's corner libraries (kit-notes: cornerMOSlv.lib mos_*, cornerHBT.lib hbt_*, cornerRES.lib res_*)
CORNER_LIBS = {"cornermoslv.lib": "mos", "cornerhbt.lib": "hbt", "cornerres.lib": "res"}


def deck_conditions(d):
    """The conditions one ngspice run (its folder d) actually ran at, from what it was given and what it said: the
    section of each of the kit's corner libraries its deck loads (.lib), the DC value of its supply source (Vsup;
    a bench that sweeps the supply, the bias bench, alters it from there) and the analysis temperature ngspice
    reported in its log ('Doing analysis at TEMP = ...', every analysis of the run). A condition the run does not
    state is None; analyses at different temperatures give the sorted list."""
    import re
    deck = open(os.path.join(d, "deck.cir")).read()
    out = {k: None for k in CORNER_LIBS.values()}
    for m in re.finditer(r"^\.lib\s+(\S+)\s+(\S+)\s*$", deck, re.M | re.I):
        key = CORNER_LIBS.get(os.path.basename(m.group(1)).lower())
        if key:
            out[key] = m.group(2) if out[key] in (None, m.group(2)) else "conflicting sections"
    m = re.search(r"^Vsup\s+\S+\s+\S+\s+(?:dc\s+)?([-+\d.eE]+)", deck, re.M | re.I)
    out["vdd_v"] = float(m.group(1)) if m else None
    log = os.path.join(d, "ngspice.log")
    temps = sorted({float(t) for t in re.findall(r"Doing analysis at TEMP = ([-+\d.eE]+)",
                                                  open(log).read())}) if os.path.exists(log) else []
    out["temp_c"] = temps[0] if len(temps) == 1 else (tuple(temps) or None)
    return out


def control(lines, body):
    return "\n".join(lines + [".options method=gear reltol=1e-4", ".control", "set noaskquit", "set num_threads=1",
                              "set wr_singlescale", "set wr_vecnames", "option numdgt=7"] + body
                     + [".endc", ".end"]) + "\n"


def echoes(out):
    res = {}
    for ln in out.splitlines():
        t = ln.split()
        if len(t) == 3 and t[0] == "CHAR":
            res[t[1]] = float(t[2])
    return res


# ---------------------------------------------------------------- follower levels
def follower(cell, inp, out, tag, collector="vdd"):
    """The sizing's follower: npn (Nx) from VDD, tail device at VB (its width and fingers, the tail length)."""
    f = cell.fol
    return [f"XQF{tag} {collector} {inp} {out} 0 npn13G2 Nx={int(f['nx_ef'])}",
            f"XMF{tag} {out} vbn 0 0 sg13_lv_nmos w={float(f['efsrc_w_um']):.3f}u "
            f"l={cell.tail_l:.3f}u ng={int(f['efsrc_ng'])}"]


def follower_levels(cell, corner):
    vdd, L = cell.head(corner)
    ins = [("hi", vdd)] + [(f"lo_{sw * 1e3:.0f}", vdd - sw) for sw in cell.follower_swings()]
    body = ["op", "let c = v(vbn)", 'echo "CHAR vb $&c"']
    # each follower's collector through its own 0 V source: its supply current (fol_i_<tag>, A)
    for tag, v in ins:
        L += [f"Vfin_{tag} fin_{tag} 0 {v:.4f}", f"Vfc_{tag} vdd fc_{tag} 0"] + \
            follower(cell, f"fin_{tag}", f"fol_{tag}", tag, f"fc_{tag}")
        body += [f"let a = v(fol_{tag})", f'echo "CHAR fol_{tag} $&a"', f"let b = i(Vfc_{tag})",
                 f'echo "CHAR fol_i_{tag} $&b"']
    r = echoes(C.run_ngspice(cell.run_dir(corner, "levels"), control(L, body), cell.spiceinit))
    return r


# ---------------------------------------------------------------- op: static current, input capacitance, DC test
def op_bench(cell, corner, lv, ac=True):
    """ac=False (CI): no small-signal input capacitance (only the datasheet shows it; the Liberty pin capacitance
    is the large-signal one of cin_bench)."""
    d = cell.desc
    vdd, L = cell.head(corner)
    lev = cell.levels(corner, lv)
    conn = {}
    src = []
    for pos, neg, dr, level in d.inputs():
        for pin in (pos, neg):
            conn[pin] = pin.lower()
            src.append(pin)
            L.append(f"V_{pin} {pin.lower()} 0 DC {lev[pos][0]:.4f} AC 0")
    for pos, neg, _, _ in d.outputs():
        conn[pos], conn[neg] = pos.lower(), neg.lower()
    if d.kind == "bias":   # a bias cell drives its own output node
        for p in d.pins_of("bias"):
            conn[p] = "vb_dut"
    L += ["Vdut vdd vdd_dut 0", cell.inst("DUT", conn, supply="vdd_dut")]
    body = []
    seq = d.seq()

    # states: every data input at 0, then at 1; sequential cells with the clock on and off (transparent and
    # holding); a .nodeset on the outputs keeps a holding cell off its balanced (metastable) operating point
    def set_state(s):
        cmds = []
        for pos, neg, dr, level in d.inputs():
            v = (s >> 1) if (seq and pos == d.clock) else (s & 1)
            hi, lo = lev[pos]
            cmds += [f"alter @V_{pos}[dc]={hi if v else lo:.4f}", f"alter @V_{neg}[dc]={lo if v else hi:.4f}"]
        return cmds
    states = ((2, 3, 0, 1) if seq else (0, 1)) if d.inputs() else (0,)
    if d.outputs():
        hi, lo = lev["hbt"]
        L.append(".nodeset " + " ".join(f"v({p.lower()})={hi:.3f} v({n.lower()})={lo:.3f}"
                                        for p, n, _, _ in d.outputs()))
    for s in states:
        body += set_state(s) + ["op", f"let i{s} = i(vdut)", f'echo "CHAR idd_s{s} $&i{s}"']
        for pin in src:
            body += [f"let j = i(V_{pin})", f'echo "CHAR iin_{pin}_s{s} $&j"']
        for pin in (src if ac else []):
            body += [f"alter @V_{pin}[acmag]=1", f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
                     f"let cc = abs(imag(i(V_{pin})))/(2*3.141592653589793*{AC_FREQ:g})",
                     f'echo "CHAR cin_{pin}_s{s} $&cc"', f"alter @V_{pin}[acmag]=0"]
    r = echoes(C.run_ngspice(cell.run_dir(corner, "op"), control(L, body), cell.spiceinit))
    caps = {p: max(r[f"cin_{p}_s{s}"] for s in states) * 1e15 for p in src} if ac else {}
    idd = [r[f"idd_s{s}"] for s in states]
    res = {"vdd": vdd, "idd_ma": C.mean(idd) * 1e3, "cin_ff": caps, "levels": lev, "vb": lv["vb"]}
    if any(level == "follower" for _, _, _, level in d.inputs()):
        # the supply current of one of the sizing's clock followers driven high (the benches' follower-level
        # inputs come through such followers; a DFF's two latches share a pair: one follower per latch)
        res["follower_ma"] = abs(lv["fol_i_hi"]) * 1e3
    if "dc" in d.benches and "resistance_ohm" in d.raw:
        # DC test: each input pin held at its low level (VDD - its swing): R = swing / I into the pin
        sw = cell.pin_swing(d.inputs()[0][0])
        low = {p: (0 if cell.se[p][4] > 0 else 1) for p in src}   # the state that puts the pin at the low level
        res["dc_r_ohm"] = {p: sw / abs(r[f"iin_{p}_s{low[p]}"]) if r[f"iin_{p}_s{low[p]}"] else None for p in src}
        res["dc_swing_v"] = sw
    return res


def cin_bench(cell, corner, opr):
    """Large-signal input capacitance: each input pair switched over its full swing (SRC_RAMP ramps) with the
    others static (sequential cells: clock on while the data switches); C = |Q| / dV per single-ended pin, Q the
    charge into the pin over the edge window beyond its settled (base) current. Mean of both edges."""
    d = cell.desc
    vdd, L = cell.head(corner)
    seq = d.seq()
    win = 200e-12
    stim, edges, t = {}, [], 100e-12
    for pos, neg, dr, lv in d.inputs():
        if seq and pos == d.clock:   # the clock stays active (transparent) except for its own two edges
            on = d.clock_active()
            stim[pos] = ([(t, 1 - on, SRC_RAMP), (t + win, on, SRC_RAMP)], on)
        else:
            stim[pos] = ([(t, 1, SRC_RAMP), (t + win, 0, SRC_RAMP)], 0)
        edges.append((pos, neg, lv, t))
        t += 2 * win
    src, conn = sources(cell, opr["levels"], stim, {})
    for pos, neg, _, _ in d.outputs():
        conn[pos], conn[neg] = pos.lower(), neg.lower()
    L += src + ["Vdut vdd vdd_dut 0", cell.inst("DUT", conn, "vdd_dut")]
    vecs = [f"i(v{p.lower()}{s})" for p, _, _, _ in d.inputs() for s in ("p", "n")] + \
           [f"v({x.lower()})" for p, n, _, _ in d.inputs() for x in (p, n)]
    w = tran_run(cell, cell.run_dir(corner, "cin"), L, vecs, f"tran 0.5p {t:.4e} 0 1p")["out"]
    tt = w["time"]
    out = {}
    for pos, neg, lv, t0 in edges:
        hi, lo = opr["levels"][pos]
        for pin, s in ((pos, "p"), (neg, "n")):
            i = w[f"i(v{pos.lower()}{s})"]
            v = w[f"v({pin.lower()})"]
            qs = []
            for a in (t0, t0 + win):
                b = a + win - 1e-12
                # the settled (resistive, base) current follows the pin voltage between its two settled values
                i0, i1 = C.interp(tt, i, a), C.interp(tt, i, b)
                v0, v1 = C.interp(tt, v, a), C.interp(tt, v, b)
                pts = [(x, y - (i0 + (i1 - i0) * (vv - v0) / (v1 - v0))) for x, y, vv in zip(tt, i, v) if a <= x <= b]
                qs.append(abs(sum((pts[k + 1][0] - pts[k][0]) * (pts[k + 1][1] + pts[k][1]) / 2
                                  for k in range(len(pts) - 1))))
            out[pin] = C.mean(qs) / (hi - lo) * 1e15
    return out


def bias_bench(cell, corner):
    """DC test of a bias cell (kind bias): its bias output drives one-finger copies of the .desc's `dc_tail` device
    (from the cell's CDL), each drain at one of `vds_V` moving with VDD; VDD at the nominal supply x (1 - tol, 1,
    1 + tol) at this corner's models and temperature. Current per finger, VB and the cell's supply current."""
    d = cell.desc
    t = d.raw.get("dc_tail")
    if not isinstance(t, dict) or not {"device", "vds_V", "current_uA", "tolerance_pct"} <= set(t):
        raise C.DescError(f"{d.where('dc_tail')}: a bias cell needs dc_tail: {{device, vds_V, current_uA, "
                          "tolerance_pct}}")
    dev = next((x for x in cell.cdl_devs if x["name"] == t["device"]), None)
    if dev is None or not dev["model"].startswith("sg13_lv_nmos"):
        raise C.DescError(f"{d.where('dc_tail')}: {t['device']} is not an nMOS of {cell.a.cdl}")
    ng = int(dev["params"].get("ng", 1))
    w, l = C.si(dev["params"]["w"]) / ng, C.si(dev["params"]["l"])
    vnom = cell.budget["vdd"]
    tol = cell.budget["supply_tolerance"]
    _, L = cell.head(corner)
    bp = d.pins_of("bias")[0]
    L += ["Vdut vdd vdd_dut 0", cell.inst("DUT", {bp: "vb_dut"}, "vdd_dut")]
    for k, vds in enumerate(t["vds_V"]):
        L += [f"Vd{k} d{k} 0 {vds:.4f}", f"XMt{k} d{k} vb_dut 0 0 sg13_lv_nmos w={w * 1e6:.4f}u l={l * 1e6:.4f}u ng=1"]
    body = []
    for j, fac in enumerate((1 - tol, 1.0, 1 + tol)):
        v = vnom * fac
        body += [f"alter vsup dc = {v:.4f}"] + [f"alter vd{k} dc = {vds + v - vnom:.4f}"
                                                 for k, vds in enumerate(t["vds_V"])]
        body += ["op", "let a = v(vb_dut)", f'echo "CHAR vb_{j} $&a"', "let b = i(vdut)", f'echo "CHAR idd_{j} $&b"']
        body += [f"let c{k} = i(vd{k})" for k in range(len(t["vds_V"]))]
        body += [f'echo "CHAR i_{j}_{k} $&c{k}"' for k in range(len(t["vds_V"]))]
    r = echoes(C.run_ngspice(cell.run_dir(corner, "bias"), control(L, body), cell.spiceinit))
    facs = ("x0.9", "x1.0", "x1.1") if abs(tol - 0.1) < 1e-9 else tuple(f"x{f:.2f}" for f in (1 - tol, 1, 1 + tol))
    return {"vdd_points": [vnom * f for f in (1 - tol, 1.0, 1 + tol)], "vdd_labels": list(facs),
            "vb": [r[f"vb_{j}"] for j in range(3)], "idd_ma": [r[f"idd_{j}"] * 1e3 for j in range(3)],
            "tail_ua": [[abs(r[f"i_{j}_{k}"]) * 1e6 for k in range(len(t["vds_V"]))] for j in range(3)],
            "vds_V": list(t["vds_V"]), "finger_w_um": w * 1e6, "l_um": l * 1e6, "device": t["device"]}



def _kit_rpsq(layer):
    """Sheet resistance (ohm/sq) of a metal layer from the kit's own parasitics file (libs.tech/parasitics/itf)."""
    import glob
    import re
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    for f in sorted(glob.glob(os.path.join(kit, "libs.tech", "parasitics", "itf", "*typ*.itf"))):
        for ln in open(f):
            m = re.match(rf"\s*CONDUCTOR\s+{layer}\s+\{{.*RPSQ=([0-9.eE+-]+)", ln)
            if m:
                return float(m.group(1)), f
    raise SystemExit(f"char: no RPSQ of {layer} in {kit}/libs.tech/parasitics/itf/*typ*.itf")


def _template_value(name):
    """A row-template constant as `rulegrid template` prints it (build/template.txt, made by mk/checks.mk)."""
    p = os.path.join(C.ROOT, "build", "template.txt")
    if not os.path.exists(p):
        raise SystemExit(f"char: {p} is missing (make {os.path.relpath(p, C.ROOT)})")
    for ln in open(p):
        t = ln.split()
        if len(t) == 2 and t[0] == name:
            return float(t[1])
    raise SystemExit(f"char: {p} has no '{name}'")


def row_bench(cell, corner):
    """A full row on one bias cell (.desc `row`: {fingers, length_um, segments}): the extracted bias cell at one end
    of the row's VB track (Metal2, the template's width, the kit's sheet resistance, the wire-cap bench's Metal2
    capacitance between neighbours), `fingers` one-finger tail copies of the dc_tail device spread evenly over
    `segments` sections, drains at the dc_tail's middle drain voltage, VSS ideal (the rail drop is the power
    recipe's). Measures at the corner's VDD: VB at the cell and at the far end (the drop along the row), the tail
    current per finger at the near and far end, the output resistance of VB (a 100 uA step into it), and a
    start-up (VDD ramp 0 -> VDD in 1 ns): the far-end tail current reaches the DC value within 1 %, and when."""
    d = cell.desc
    row = d.raw.get("row")
    t = d.raw.get("dc_tail")
    if not isinstance(row, dict) or not {"fingers", "length_um", "segments"} <= set(row):
        raise C.DescError(f"{d.where('row')}: a bias cell needs row: {{fingers, length_um, segments}}")
    dev = next((x for x in cell.cdl_devs if x["name"] == t["device"]), None)
    ng = int(dev["params"].get("ng", 1))
    w, l = C.si(dev["params"]["w"]) / ng, C.si(dev["params"]["l"])
    nseg, nf, length = int(row["segments"]), int(row["fingers"]), float(row["length_um"])
    if nseg < 1 or nf < nseg or length <= 0:
        raise C.DescError(f"{d.where('row')}: row needs segments >= 1, fingers >= segments, length_um > 0")
    rpsq, itf = _kit_rpsq("Metal2")
    track_w = _template_value("vb_track_width")
    cap = None
    for r in C.csv.DictReader(open(os.path.join(C.ROOT, "bench", "wirecap", "results", "wire_cap.csv"))):
        if r["net"] == "B":
            cap = float(r["c_ff_per_um"])
    if cap is None:
        raise SystemExit("char: bench/wirecap/results/wire_cap.csv has no row for net B")
    seg = length / nseg
    r_seg, c_seg = rpsq * seg / track_w, cap * seg * 1e-15
    per = [nf // nseg + (1 if k < nf % nseg else 0) for k in range(nseg)]
    vds = t["vds_V"][len(t["vds_V"]) // 2]
    vdd, L = cell.head(corner)
    bp = d.pins_of("bias")[0]
    L += ["Vdut vdd vdd_dut 0", cell.inst("DUT", {bp: "r0"}, "vdd_dut"), f"Vdd_d dd 0 {vds:.4f}",
          "Ikick 0 r0 dc 0"]
    for k in range(nseg):
        L += [f"Rrow{k} r{k} r{k + 1} {r_seg:.6g}", f"Crow{k} r{k + 1} 0 {c_seg:.6g}",
              f"Vm{k} dd m{k} 0",
              f"XMrow{k} m{k} r{k + 1} 0 0 sg13_lv_nmos w={w * per[k] * 1e6:.4f}u l={l * 1e6:.4f}u ng={per[k]}"]
    near, far = f"i(vm0)", f"i(vm{nseg - 1})"
    body = ["op", 'let a = v(r0)', 'echo "CHAR vb_cell $&a"', f"let b = v(r{nseg})", 'echo "CHAR vb_far $&b"',
            f"let db = (v(r0) - v(r{nseg})) * 1e6", 'echo "CHAR drop_uv $&db"',
            f"let c = {near}", 'echo "CHAR i_near $&c"', f"let e = {far}", 'echo "CHAR i_far $&e"',
            "let a1 = v(r0) * 1e3", "alter ikick dc = 100u", "op", 'let a2 = v(r0) * 1e3 - op1.a1', 'echo "CHAR vb_kick_mv $&a2"',
            "alter ikick dc = 0",
            "tran 0.05n 60n",
            f"let ifar = {far}", "meas tran iend find ifar at=59n",
            'echo "CHAR i_far_tran $&iend"']
    # settling: the last time the far-end tail is outside 1 % of its value at 59 ns
    body += ["let dev = abs(ifar / iend - 1)", "meas tran tset when dev=0.01 fall=LAST", 'echo "CHAR t_settle $&tset"']
    L = [x if not x.startswith("Vsup ") else f"Vsup vdd 0 dc {vdd:.4f} pwl(0 0 10n 0 11n {vdd:.4f})" for x in L]
    r = echoes(C.run_ngspice(cell.run_dir(corner, "row"), control(L, body), cell.spiceinit))
    i_dc_far = abs(r["i_far"]) / per[-1] * 1e6
    # cells one bias cell serves: the row's fingers over each sized cell's current-source fingers (its tails and
    # follower sources, every stage of sizes.csv; the bias cell itself and cells without sources left out)
    fingers = {}
    for (cname, _), sr in cell.sizes.items():
        if cname == d.cell:
            continue
        fingers[cname] = fingers.get(cname, 0) + int(float(sr["tail_ng"] or 0)) + int(float(sr["efsrc_ng"] or 0))
    served = {cname: [f, nf // f] for cname, f in sorted(fingers.items()) if f > 0}
    return {"fingers": nf, "length_um": length, "segments": nseg, "track_w_um": track_w, "rpsq_ohm": rpsq,
            "itf": os.path.basename(itf), "c_ff_per_um": cap, "r_track_ohm": r_seg * nseg, "vds_V": vds,
            "vb_cell": r["vb_cell"], "vb_far": r["vb_far"], "drop_uv": r["drop_uv"],
            "i_near_ua": abs(r["i_near"]) / per[0] * 1e6, "i_far_ua": i_dc_far,
            "r_out_ohm": r["vb_kick_mv"] * 1e-3 / 100e-6,
            "i_far_tran_ua": abs(r["i_far_tran"]) / per[-1] * 1e6,
            "settle_ns": (r["t_settle"] - 10e-9) * 1e9 if "t_settle" in r else None, "served": served}


# ---------------------------------------------------------------- stimulus helpers
def sources(cell, lev, name_events, static):
    """Input pairs: name_events {pos: (events [(t, v, ramp)], v0)}; static {pos: v}. Returns deck lines, conn."""
    L, conn = [], {}
    for pos, neg, dr, level in cell.desc.inputs():
        hi, lo = lev[pos]
        conn[pos], conn[neg] = pos.lower(), neg.lower()
        if pos in name_events:
            ev, v0 = name_events[pos]
            L += C.diff_pwl(pos.lower(), pos.lower(), neg.lower(), hi, lo, ev, v0)
        else:
            v = static.get(pos, 0)
            L += [f"V{pos.lower()}p {pos.lower()} 0 {hi if v else lo:.4f}",
                  f"V{pos.lower()}n {neg.lower()} 0 {lo if v else hi:.4f}"]
    return L, conn


def out_loads(cell, conn, cap_f, prefix="DUT"):
    """Capacitive load on every output pin; with the description's `load_ohm` (an off-chip load, rg_bufo50_1's
    external 50 ohm) also that resistor from each output pin to the supply."""
    L = []
    ohm = cell.desc.raw.get("load_ohm")
    for pos, neg, _, _ in cell.desc.outputs():
        for p in (pos, neg):
            conn[p] = f"{prefix.lower()}_{p.lower()}" if prefix != "DUT" else p.lower()
            L.append(f"Cl_{prefix}_{p} {conn[p]} 0 {cap_f:.4e}")
            if ohm is not None:
                L.append(f"Rl_{prefix}_{p} {conn[p]} vdd {float(ohm):.4f}")
    return L


def tran_run(cell, d, lines, vectors, tran, runs=(("out", []),)):
    body = []
    for tag, alters in runs:
        body += alters + [tran, f"wrdata {tag}.dat " + " ".join(vectors)]
    C.run_ngspice(d, control(lines, body), cell.spiceinit)
    return {tag: C.read_wrdata(os.path.join(d, f"{tag}.dat")) for tag, _ in runs}


def diff(w, a, b):
    return [x - y for x, y in zip(w[a], w[b])]


# ---------------------------------------------------------------- extremes (the reductions the checks judge)
# Each worst, least or greatest value the characterizer judges, reports or writes is taken by one of these named
# functions; `make extremes-check` (bench/char/extremes.py, tests/cases/extremes/cases.json) feeds each unequal
# inputs in both orders, one just past its limit, and a copy with min and max exchanged must fail it.
def vce_max(w, vce):
    """{HBT: its LARGEST Vce over the transient} (w: waveforms; vce: [(HBT, collector vector, emitter vector)], a
    vector None for ground)."""
    out = {}
    n = len(w["time"])
    for dev, c, e in vce:
        vc = w[c] if c else [0.0] * n
        ve = w[e] if e else [0.0] * n
        out[dev] = max(x - y for x, y in zip(vc, ve))
    return out


def merge_vce(*ds):
    """{HBT: its LARGEST Vce over the runs} of several {HBT: Vce} (the loads of an arc, the rates of a sweep, the
    benches of a corner)."""
    out = {}
    for d in ds:
        for k, v in d.items():
            out[k] = max(out[k], v) if k in out else v
    return out


def worst_device(vm):
    """(HBT, Vce) of the HBT with the LARGEST Vce of {HBT: Vce}: the one judged against vce_limit and reported."""
    return max(vm.items(), key=lambda kv: kv[1])


def sample_swings(a, b):
    """Swings of an output pair from its samples (pins a and b at the same times): a sample is high on a and low on b
    where a - b > 0, else the other way round. Each pin's swing = the mean of its HIGH samples - the mean of its LOW
    samples (0 when it has only one kind); the pair's peak-to-peak = the mean positive differential - the mean of the
    others. Returns (swing of a, swing of b, pp)."""
    d = [x - y for x, y in zip(a, b)]
    high_a = [x for x, e in zip(a, d) if e > 0]
    low_a = [x for x, e in zip(a, d) if e <= 0]
    high_b = [y for y, e in zip(b, d) if e <= 0]
    low_b = [y for y, e in zip(b, d) if e > 0]
    high_d = [e for e in d if e > 0]
    low_d = [e for e in d if e <= 0]

    def gap(high, low):
        return (C.mean(high) - C.mean(low)) if high and low else 0.0
    return gap(high_a, low_a), gap(high_b, low_b), (C.mean(high_d) or 0.0) - (C.mean(low_d) or 0.0)


def settled_from(scan):
    """Setup or hold of one data direction from its scan [(offset ps, passed)]: the SMALLEST offset from which every
    LARGER offset of the scan passes (None when the largest offset fails)."""
    cut = max((s for s, ok in scan if not ok), default=None)   # the largest failing offset
    return min((s for s, ok in scan if ok and (cut is None or s > cut)), default=None)


def pass_bounds(runs):
    """(highest passing rate, first failing rate) of a rate sweep {rate: passed}: the HIGHEST rate below which every
    rate of the sweep passes, and the LOWEST failing rate above it; (None, None) when the lowest rate fails."""
    first_fail = min((f for f, ok in runs.items() if not ok), default=None)
    lo = max((f for f, ok in runs.items() if ok and (first_fail is None or f < first_fail)), default=None)
    return lo, (first_fail if lo is not None else None)


def dut_vce(cell, conn):
    return cell.vce_vectors("DUT", conn, "vdd_dut")


def fanout_load(cell, opr):
    """Stated fanout as a load: the largest stated fanout x the mean input capacitance of the cell's inputs at the
    level of its outputs (all inputs if none is at that level)."""
    d = cell.desc
    olv = {lv for _, _, _, lv in d.outputs()}
    pins = [p for pos, neg, _, lv in d.inputs() if lv in olv for p in (pos, neg)] or \
           [p for pos, neg, _, _ in d.inputs() for p in (pos, neg)]
    cin = C.mean([opr["cin_ff"][p] for p in pins])
    return max(d.fanout) * cin, cin


# ---------------------------------------------------------------- bit pattern vs the Verilog model
def pattern(cell):
    """Events [(t, pos pin, v)] at the ramp start, sample times, initial values."""
    d = cell.desc
    rng = random.Random(SEED)
    data = [p for p, _, _, _ in d.data_inputs()]
    events, samples, init = [], [], {p: 0 for p in data}
    if d.seq():
        init[d.clock] = 1
        for s in range(N_SLOTS):
            t0 = s * BIT_T
            if s:
                events.append((t0, d.clock, 1))
            events.append((t0 + BIT_T / 2, d.clock, 0))
            for p in data:
                events += [(t0 + BIT_T / 4, p, rng.randint(0, 1)), (t0 + 3 * BIT_T / 4, p, rng.randint(0, 1))]
            if s:
                samples += [t0 + BIT_T / 2 - BIT_T / 16, t0 + BIT_T - BIT_T / 16]
    else:
        for s in range(N_SLOTS):
            t0 = s * BIT_T
            events += [(t0, p, rng.randint(0, 1)) for p in data]
            if s:
                samples.append(t0 + BIT_T - BIT_T / 16)
    return events, samples, init


def bits_bench(cell, corner, opr, dut_file=None, tag="bits"):
    d = cell.desc
    vdd, L = cell.head(corner, dut_file)
    events, samples, init = pattern(cell)
    byp = {}
    for t, p, v in events:
        byp.setdefault(p, []).append((t, v, SRC_RAMP))
    src, conn = sources(cell, opr["levels"], {p: (ev, init.get(p, 0)) for p, ev in byp.items()}, init)
    load, cin = fanout_load(cell, opr)
    L += src + out_loads(cell, conn, load * 1e-15) + ["Vdut vdd vdd_dut 0", cell.inst("DUT", conn, "vdd_dut")]
    vce = dut_vce(cell, conn)
    vecs = sorted({f"v({conn[p]})" for pr in d.pairs for p in pr[:2]} | {"i(vdut)"}
                  | {v for _, c, e in vce for v in (c, e) if v})
    tstop = N_SLOTS * BIT_T
    w = tran_run(cell, cell.run_dir(corner, tag), L, vecs, f"tran 1p {tstop:.4e} 0 2p")["out"]
    t = w["time"]
    stated, stated_src = C.stated_swing(d, corner)
    bits = [""] * len(samples)
    swings = {}
    for pos, neg, _, _ in d.outputs():
        vp, vn = w[f"v({conn[pos]})"], w[f"v({conn[neg]})"]
        sa, sb = [C.interp(t, vp, ts) for ts in samples], [C.interp(t, vn, ts) for ts in samples]
        for i, (a, b) in enumerate(zip(sa, sb)):
            x = a - b
            bits[i] += "1" if x > SAMPLE_X * stated else ("0" if x < -SAMPLE_X * stated else "x")
        swings[pos], swings[neg], swings[f"{pos}-{neg} pp"] = sample_swings(sa, sb)
    # the same events into the Verilog model (it switches at the middle of the ramps)
    vbits = verilog.run(cell.a.model, d, [(t0 + SRC_RAMP / 2, p, v) for t0, p, v in events], samples,
                        cell.run_dir(corner, tag + "_verilog"), init)
    res = {"corner": corner, "cell": d.cell, "pairs": [[p, n, dr] for p, n, dr, _ in d.pairs], "load_ff": load,
           "cin_ff": cin, "fanout": max(d.fanout), "stated_swing_v": stated,
           "stated_swing_from": stated_src, "swing_v": swings, "spice": bits, "verilog": vbits,
           "samples": len(samples), "differing": sum(1 for x, y in zip(bits, vbits) if x != y),
           "idd_ma": C.mean(w["i(vdut)"]) * 1e3, "vce_max": vce_max(w, vce)}
    C.dump(res, os.path.join(cell.run_dir(corner, tag), "result.json"))
    return res


# ---------------------------------------------------------------- arcs
def arcs_of(cell):
    """The timing arcs, on the positive pins of the pairs: {id, type, from, to, sense, static}."""
    d = cell.desc
    outs = d.outputs()
    arcs = []
    if d.kind == "mux":
        # the clock's rising edge puts the latched input on the output, its falling edge the passing input
        # (both edges switch the output: two edge arcs); the passing input reaches the output while the clock is low
        op, lp, bp = outs[0][0], d.latched, d.passing()
        return [{"id": f"{d.clock}_{op}_rise", "type": "rising_edge", "from": d.clock, "to": op,
                 "sense": "non_unate", "static": {}, "shows": lp},
                {"id": f"{d.clock}_{op}_fall", "type": "falling_edge", "from": d.clock, "to": op,
                 "sense": "non_unate", "static": {}, "shows": bp},
                {"id": f"{bp}_{op}", "type": "combinational", "from": bp, "to": op, "sense": "positive_unate",
                 "static": {d.clock: 0}}]
    if d.kind in ("latch", "dff"):
        data = d.data_inputs()
        if len(data) != 1 or len(outs) != 1:
            raise SystemExit(f"{d.path}:1: a {d.kind} with {len(data)} data pairs and {len(outs)} output pairs: "
                             "the characterizer handles one of each")
        dp, op = data[0][0], outs[0][0]
        if d.kind == "latch":
            arcs.append({"id": f"{dp}_{op}", "type": "combinational", "from": dp, "to": op, "sense": "positive_unate",
                         "static": {d.clock: 1}})
        arcs.append({"id": f"{d.clock}_{op}", "type": "rising_edge", "from": d.clock, "to": op,
                     "sense": "non_unate", "static": {}})
        return arcs
    ins, table = verilog.truth_table(cell.a.model, d, os.path.join(cell.out, "truth"))
    for oi, (op, _, _, _) in enumerate(outs):
        for ii, ip in enumerate(ins):
            senses = set()
            side = None
            for combo, o in table.items():
                if combo[ii] != 0:
                    continue
                c1 = tuple(1 if k == ii else v for k, v in enumerate(combo))
                a, b = o[oi], table[c1][oi]
                if "x" in (a, b) or a == b:
                    continue
                senses.add("positive_unate" if b == "1" else "negative_unate")
                if side is None:
                    side = {ins[k]: v for k, v in enumerate(combo) if k != ii}
            if side is None:
                continue
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            arcs.append({"id": f"{ip}_{op}", "type": "combinational", "from": ip, "to": op, "sense": sense,
                         "static": side})
    return arcs


def functions(cell):
    """Liberty function of every output pair's positive pin, as a sum of products over the positive input pins,
    from the Verilog model's truth table."""
    ins, table = verilog.truth_table(cell.a.model, cell.desc, os.path.join(cell.out, "truth"))
    out = {}
    for oi, (op, _, _, _) in enumerate(cell.desc.outputs()):
        terms = ["&".join(p if b else f"!{p}" for p, b in zip(ins, combo)) for combo, o in sorted(table.items())
                 if o[oi] == "1"]
        out[op] = "|".join(f"({t})" for t in terms) if terms else "0"
    return out


def _arc_stimulus(cell, arc, trans):
    """The input events of one arc over the transitions trans (the full run's order): (stim, edges, t_end) with
    stim {pos pin: (events, v0)} and edges [(time of the measured input edge start, transition ps, direction of
    the input, [end of its measuring window])]."""
    d = cell.desc
    ev, edges = [], []
    t = 100e-12
    v0 = 0
    if arc["type"] == "combinational":
        cur = 0
        for tr in trans:
            for _ in range(2):
                ramp = tr * 1e-12 / 0.8
                cur = 1 - cur
                ev.append((t, cur, ramp))
                edges.append((t, tr, cur))
                t += EDGE_GAP + ramp
        stim = {arc["from"]: (ev, 0)}
    elif d.kind == "mux":
        # per transition and output direction v: clock low (latch transparent, passing input selected), the latched
        # input set to v and the passing one to 1 - v; the clock rises (output -> v: the rising_edge arc) and falls
        # (output -> 1 - v: the falling_edge arc), both edges with the table's transition; only this arc's edges
        # are measured, each up to the next clock edge
        lp, bp = d.latched, d.passing()
        lev, bev = [], []
        v0 = 1
        rising = arc["type"] == "rising_edge"
        ev.append((t, 0, SRC_RAMP))
        t += SRC_RAMP
        for tr in trans:
            for v in (1, 0):
                ramp = tr * 1e-12 / 0.8
                lev.append((t + EDGE_GAP / 2, v, SRC_RAMP))
                bev.append((t + EDGE_GAP / 2, 1 - v, SRC_RAMP))
                ev.append((t + EDGE_GAP, 1, ramp))
                ev.append((t + 2 * EDGE_GAP + ramp, 0, ramp))
                te = t + EDGE_GAP if rising else t + 2 * EDGE_GAP + ramp
                edges.append((te, tr, 1 if rising else 0, te + EDGE_GAP / 2))
                t += 2 * EDGE_GAP + 2 * ramp
        t += EDGE_GAP
        stim = {arc["from"]: (ev, v0), lp: (lev, 0), bp: (bev, 1)}
    else:  # clock edge: data toggles while the clock is low, the clock rises (measured)
        dp = d.data_inputs()[0][0]
        dev, dv = [], 0
        v0 = 1
        # preset: one unmeasured capture of data 0 first, so that the first measured edge (data 1) switches the
        # output whatever state the operating point left the cell in
        ev.append((t, 0, SRC_RAMP))
        ev.append((t + EDGE_GAP, 1, SRC_RAMP))
        t += 2 * EDGE_GAP + 2 * SRC_RAMP
        for tr in trans:
            for _ in range(2):
                ramp = tr * 1e-12 / 0.8
                ev.append((t, 0, ramp))
                dv = 1 - dv
                dev.append((t + EDGE_GAP / 2, dv, SRC_RAMP))
                ev.append((t + EDGE_GAP, 1, ramp))
                edges.append((t + EDGE_GAP, tr, 1))
                t += 2 * EDGE_GAP + 2 * ramp
        stim = {arc["from"]: (ev, v0), dp: (dev, 0)}
    return stim, edges, t


def _arc_measure(tt, x, y, edges, tstop, arc, corner, load):
    """Delays and transitions of the measured edges of one waveform (x: differential input, y: output), each in its
    window (up to the next measured edge): ({(rise|fall, transition): (delay ps, 10-90 % transition ps)},
    [{trans_ps, input, output}] per edge)."""
    per, seen = {}, []
    for i, (te, tr, dirn, *lim) in enumerate(edges):
        tend = lim[0] if lim else edges[i + 1][0] if i + 1 < len(edges) else tstop
        xc = [c for c in C.crossings(tt, x, 0.0, te, te + tr * 2e-12 + 20e-12) if c[1] == (1 if dirn else -1)]
        if not xc:
            raise SystemExit(f"char: arc {arc['id']} {corner}: no input crossing at {te * 1e12:.0f} ps")
        yc = C.crossings(tt, y, 0.0, xc[0][0] - 5e-12, tend)
        if not yc:
            raise SystemExit(f"char: arc {arc['id']} {corner} load {load} fF: the output did not switch "
                             f"after the edge at {te * 1e12:.0f} ps")
        tc, od = yc[0]
        hi = max(C.interp(tt, y, te), C.interp(tt, y, tend - 1e-12))
        lo = min(C.interp(tt, y, te), C.interp(tt, y, tend - 1e-12))
        l10, l90 = lo + 0.1 * (hi - lo), lo + 0.9 * (hi - lo)
        a_, b_ = (l10, l90) if od > 0 else (l90, l10)
        ta = [c[0] for c in C.crossings(tt, y, a_, te, tc) if c[1] == od]
        tb = [c[0] for c in C.crossings(tt, y, b_, tc, tend) if c[1] == od]
        key = "rise" if od > 0 else "fall"
        seen.append({"trans_ps": tr, "input": 1 if dirn else -1, "output": od})
        per[(key, tr)] = ((tc - xc[0][0]) * 1e12, (tb[0] - ta[-1]) * 1e12 if ta and tb else None)
    return per, seen


def arc_bench(cell, corner, opr, arc, trans=None, loads=None, tag=None):
    """Every (input transition, load) point of one arc in one ngspice process (loads altered between runs)."""
    d = cell.desc
    trans = trans or TRANS_PS
    loads = loads or LOADS_FF
    vdd, L = cell.head(corner)
    stim, edges, t = _arc_stimulus(cell, arc, trans)
    src, conn = sources(cell, opr["levels"], stim, arc["static"])
    L += src + out_loads(cell, conn, loads[0] * 1e-15) + ["Vdut vdd vdd_dut 0", cell.inst("DUT", conn, "vdd_dut")]
    vce = dut_vce(cell, conn)
    fpos, fneg = arc["from"], cell.se[arc["from"]][1]
    opos, oneg = arc["to"], cell.se[arc["to"]][1]
    vecs = sorted({f"v({conn[x]})" for x in (fpos, fneg, opos, oneg)} | {v for _, c, e in vce for v in (c, e) if v})
    runs = []
    for k, ld in enumerate(loads):
        runs.append((f"load{k}", [f"alter cl_dut_{p.lower()} = {ld * 1e-15:.4e}"
                                  for pos, neg, _, _ in d.outputs() for p in (pos, neg)]))
    tstop = t + 50e-12
    waves = tran_run(cell, cell.run_dir(corner, tag or f"arc_{arc['id']}"), L, vecs,
                     f"tran 0.5p {tstop:.4e} 0 1p", runs)
    res = {"cell_rise": [], "cell_fall": [], "rise_transition": [], "fall_transition": [], "edges": []}
    vm = {}
    for k in range(len(loads)):
        w = waves[f"load{k}"]
        tt = w["time"]
        x = diff(w, f"v({conn[fpos]})", f"v({conn[fneg]})")
        y = diff(w, f"v({conn[opos]})", f"v({conn[oneg]})")
        vm = merge_vce(vm, vce_max(w, vce))
        per, seen = _arc_measure(tt, x, y, edges, tstop, arc, corner, loads[k])
        if k == 0:   # what the simulation did: the input edge (of the positive pin) and the output's answer
            res["edges"] += seen
        for key in ("rise", "fall"):
            for j, tr in enumerate(trans):
                if (key, tr) not in per:
                    raise SystemExit(f"char: arc {arc['id']} {corner}: no output {key} for transition {tr} ps")
                dl, tt_ = per[(key, tr)]
                if len(res[f"cell_{key}"]) <= j:
                    res[f"cell_{key}"].append([])
                    res[f"{key}_transition"].append([])
                res[f"cell_{key}"][j].append(dl)
                res[f"{key}_transition"][j].append(tt_)
    res["vce_max"] = vm
    res["index_1"], res["index_2"] = list(trans), list(loads)
    return res


# ---------------------------------------------------------------- setup / hold
def constraint_bench(cell, corner, opr, which, tests=None, tag=None):
    """Scan of the data edge against the capture edge (latch: clock falling, dff: clock rising); each test
    captures v after the output held the opposite value; pass = the output holds v at the end of the cycle.
    tests: [(offset ps, v)] to run instead of the scan (CI); then the result is {"tests": [[offset, v, passed]]}."""
    d = cell.desc
    dp = d.capture_input()
    op = d.outputs()[0][0]
    vdd, L = cell.head(corner)
    latch = d.kind == "latch"
    single = d.kind in ("latch", "mux")   # one test cycle: the output shows the latch (mux: while CK is high)
    P = SCAN_CYCLE
    cev, dev, samples = [], [], []
    t = 0.0
    ck = 1 if latch else 0
    for s, v in (tests or [(s, v) for s in SCAN_PS for v in (1, 0)]):
        cycles = [("preset", 1 - v), ("test", v)] if not single else [("test", v)]
        for kind, val in cycles:
            # latch: clock rises at t (transparent), falls at t + P/2 (capture); dff: falls at t, rises at t + P/2
            # (mux: as the dff, its latch is transparent while the clock is low and captures at the rising edge)
            cev += [(t, 1 if latch else 0, SRC_RAMP), (t + P / 2, 0 if latch else 1, SRC_RAMP)]
            tc = t + P / 2 + SRC_RAMP / 2
            if kind == "preset" or which == "hold":
                dev.append((t + 30e-12, val if kind == "preset" else v, SRC_RAMP))
                if kind == "test":
                    dev.append((tc + s * 1e-12 - SRC_RAMP / 2, 1 - v, SRC_RAMP))
            else:
                dev.append((t + 30e-12, 1 - v, SRC_RAMP))
                dev.append((tc - s * 1e-12 - SRC_RAMP / 2, v, SRC_RAMP))
            if kind == "test":
                samples.append((s, v, t + P - 15e-12))
            t += P
    src, conn = sources(cell, opr["levels"], {d.clock: (cev, ck), dp: (dev, 0)}, {})
    load, _ = fanout_load(cell, opr)
    L += src + out_loads(cell, conn, load * 1e-15) + ["Vdut vdd vdd_dut 0", cell.inst("DUT", conn, "vdd_dut")]
    oneg = cell.se[op][1]
    vecs = [f"v({conn[op]})", f"v({conn[oneg]})"]
    w = tran_run(cell, cell.run_dir(corner, tag or which), L, vecs, f"tran 1p {t:.4e} 0 2p")["out"]
    stated, _ = C.stated_swing(d, corner)
    y = diff(w, vecs[0], vecs[1])
    ok = {}
    for s, v, ts in samples:
        x = C.interp(w["time"], y, ts)
        ok[(s, v)] = (x > SAMPLE_X * stated) if v else (x < -SAMPLE_X * stated)
    if tests:
        return {"tests": [[s, v, ok[(s, v)]] for s, v in tests]}
    res = {}
    for v, key in ((1, "rise"), (0, "fall")):
        # the smallest offset from which every larger offset of the scan passes
        res[key] = settled_from([(s, ok[(s, v)]) for s in SCAN_PS])
    res["scan"] = {f"{s:g}": "".join("1" if ok[(s, v)] else "0" for v in (1, 0)) for s in SCAN_PS}
    return res


# ---------------------------------------------------------------- toggle rate
def toggle_run(cell, corner, opr, fghz, fanout):
    d = cell.desc
    T = 1.0 / (fghz * 1e9)
    ramp = min(SRC_RAMP, T / 4)
    n = TOGGLE_WARM + TOGGLE_MEAS
    vdd, L = cell.head(corner)
    lev = opr["levels"]
    cp, cn, _, clv = d.clock_pair()
    dp, dn, _, _ = d.data_inputs()[0]
    op, on, _, _ = d.outputs()[0]
    ev = []
    for i in range(n + 1):
        ev += [(i * T + T / 2 - ramp / 2, 1, ramp), ((i + 1) * T - ramp / 2, 0, ramp)]
    if clv == "follower":
        # the clock as on chip: CML sources at the pin's swing into the sizing's followers (npn + tail at VB)
        L += C.diff_pwl("ckin", "ckin", "ckinn", vdd, vdd - cell.pin_swing(cp), ev, 0)
        L += follower(cell, "ckin", "ck", "p") + follower(cell, "ckinn", "ckn", "n")
    else:
        hi, lo = lev[cp]
        L += C.diff_pwl("ck", "ck", "ckn", hi, lo, ev, 0)
    _, cin = fanout_load(cell, opr)
    extra = (fanout - 1) * cin * 1e-15
    insts = []
    if d.kind == "latch":   # master transparent while CK high, slave while CKN high; master D = slave QN
        m = {cp: "ck", cn: "ckn", dp: "sqn", dn: "sq", op: "mq", on: "mqn"}
        s = {cp: "ckn", cn: "ck", dp: "mq", dn: "mqn", op: "sq", on: "sqn"}
        insts = [("M", m), ("S", s)]
    else:                   # flip-flop: D = QN
        insts = [("S", {cp: "ck", cn: "ckn", dp: "sqn", dn: "sq", op: "sq", on: "sqn"})]
    vce = []
    for name, conn in insts:
        L.append(cell.inst(name, conn))
        vce += cell.vce_vectors(name, conn, "vdd")
    for node in ("sq", "sqn") + (("mq", "mqn") if d.kind == "latch" else ()):
        if extra > 0:
            L.append(f"Cx_{node} {node} 0 {extra:.4e}")
    # start-up: the first stage's output set by a .nodeset, and a short current pulse on it, break the divider's
    # symmetric (balanced) solution, which a noiseless transient never leaves
    first = "mq" if d.kind == "latch" else "sq"
    hi_h, lo_h = lev["hbt"]
    L.append(f".nodeset v({first})={hi_h:.3f} v({first}n)={lo_h:.3f}")
    vecs = sorted({"v(ck)", "v(ckn)", "v(sq)", "v(sqn)"} | {v for _, c, e in vce for v in (c, e) if v})
    step = T / 150
    run_dir = cell.run_dir(corner, f"toggle_fo{fanout}/f{fghz:g}")
    w, err = None, None
    # ngspice can give up (timestep too small) at the breakpoint where the kick ends, with the HBTs it pulled into
    # saturation (rg_dff_1 slow 30 GHz: every option tried failed at that same instant, a longer kick edge did not):
    # retried with the kick's edges at TOGGLE_KICK_RETRY_EDGE, which only changes the start-up (the measured periods
    # come after TOGGLE_WARM periods), then also with a 1 ps step limit; if all fail, the rate counts as failing,
    # with the reason, instead of ending the whole characterization
    for edge, st in ((TOGGLE_KICK_EDGE, step), (TOGGLE_KICK_RETRY_EDGE, step),
                     (TOGGLE_KICK_RETRY_EDGE, min(step, 1e-12))):
        kick = f"ikick {first} 0 PULSE(0 {0.25 * opr['idd_ma'] * 1e-3:.4e} {T / 4:.4e} {edge:.3e} {edge:.3e} {T / 4:.4e} 1)"
        try:
            w = tran_run(cell, run_dir, L + [kick], vecs, f"tran {st:.3e} {(n + 0.5) * T:.4e} 0 {st:.3e}")["out"]
            break
        except RuntimeError as e:
            err = e
    if w is None:
        return {"f_ghz": fghz, "pass": False, "why": [f"ngspice failed ({str(err).splitlines()[0][:80]})"],
                "vce_max": {}}
    t = w["time"]
    y = diff(w, "v(sq)", "v(sqn)")
    stated, _ = C.stated_swing(d, corner)
    t0, t1 = TOGGLE_WARM * T, (TOGGLE_WARM + TOGGLE_MEAS) * T
    cx = C.crossings(t, y, 0.0, t0, t1)
    why = []
    if len(cx) != TOGGLE_MEAS:
        why.append(f"{len(cx)} output transitions in {TOGGLE_MEAS} clock periods")
    if any(cx[i][1] == cx[i + 1][1] for i in range(len(cx) - 1)):
        why.append("transitions not alternating")
    peaks = []
    for i in range(len(cx) - 1):
        seg = [abs(v) for tt, v in zip(t, y) if cx[i][0] <= tt <= cx[i + 1][0]]
        peaks.append(max(seg) if seg else 0.0)
    if not peaks or not eye_ok(min(peaks), stated, cell.budget):
        why.append(f"output reaches {min(peaks) * 1e3 if peaks else 0:.0f} mV < {cell.budget['eye_min_fraction']:.0%} "
                   f"of {stated * 1e3:.0f} mV")
    return {"f_ghz": fghz, "pass": not why, "why": why, "vce_max": vce_max(w, vce)}


RATE_WARM, RATE_MEAS = 4, 16   # mux data-rate run: clock periods of warm-up, measured periods (2 bits each)
RATE_SEED = 7
RATE_PHASES = 24               # sampling phases scanned across a bit


def rate_run(cell, corner, opr, fghz, fanout):
    """Half-rate MUX (kind mux) at clock fghz: both data inputs re-timed (random bits, seed RATE_SEED, each changes a
    quarter period after the rising clock edge, while the latched input is held and the
    passing one is not selected); the output carries two bits per clock period. The same events
    drive the Verilog model, sampled three quarters into each bit. Pass: at the best common sampling phase every
    measured bit equals the model's and the differential output reaches 90 % of the stated swing on every bit
    (eye opening >= 90 % of the stated swing, as the buffers' eye)."""
    d = cell.desc
    T = 1.0 / (fghz * 1e9)
    ramp = min(SRC_RAMP, T / 4)
    n = RATE_WARM + RATE_MEAS
    vdd, L = cell.head(corner)
    lev = opr["levels"]
    cp = d.clock
    rng = random.Random(RATE_SEED)
    cev, dev, events = [], {p: [] for p, _, _, _ in d.data_inputs()}, []
    edges = []   # mid-ramp times of every clock edge
    for i in range(n + 1):
        r, f = i * T + T / 2, (i + 1) * T
        cev += [(r - ramp / 2, 1, ramp), (f - ramp / 2, 0, ramp)]
        events += [(r - ramp / 2, cp, 1), (f - ramp / 2, cp, 0)]
        edges += [r, f]
        for p in dev:
            v = rng.randint(0, 1)
            dev[p].append((r + T / 4 - ramp / 2, v, ramp))
            events.append((r + T / 4 - ramp / 2, p, v))
    stim = {cp: (cev, 0)}
    stim.update({p: (ev, 0) for p, ev in dev.items()})
    src, conn = sources(cell, lev, stim, {})
    _, cin = fanout_load(cell, opr)
    L += src + out_loads(cell, conn, fanout * cin * 1e-15) + ["Vdut vdd vdd_dut 0",
                                                               cell.inst("DUT", conn, "vdd_dut")]
    vce = dut_vce(cell, conn)
    op, on, _, _ = d.outputs()[0]
    vecs = sorted({f"v({conn[op]})", f"v({conn[on]})"} | {v for _, c, e in vce for v in (c, e) if v})
    step = T / 150
    run_dir = cell.run_dir(corner, f"rate_fo{fanout}/f{fghz:g}")
    # measured bits: the slots that start at the clock edges of the measured periods
    slots = [(edges[k], edges[k + 1]) for k in range(2 * RATE_WARM, 2 * n)]
    # the model is sampled three quarters into each bit, away from every event (the testbench rounds times to 1 ps:
    # a sample 1 ps before an edge at x.5 ps rounds onto the edge itself)
    vbits = verilog.run(cell.a.model, d, [(t0 + ramp / 2, p, v) for t0, p, v in events],
                        [a + 0.75 * (b - a) for a, b in slots], os.path.join(run_dir, "verilog"),
                        {p: 0 for p in dev} | {cp: 0})
    try:
        w = tran_run(cell, run_dir, L, vecs, f"tran {step:.3e} {edges[2 * n]:.4e} 0 {step:.3e}")["out"]
    except RuntimeError as e:
        return {"f_ghz": fghz, "pass": False, "why": [f"ngspice failed ({str(e).splitlines()[0][:80]})"],
                "vce_max": {}}
    t = w["time"]
    y = diff(w, f"v({conn[op]})", f"v({conn[on]})")
    stated, _ = C.stated_swing(d, corner)
    best = None
    for k in range(RATE_PHASES):
        margins = []
        for (a, b), e in zip(slots, vbits):
            x = C.interp(t, y, a + (b - a) * k / RATE_PHASES)
            margins.append(x if e == "1" else -x if e == "0" else -9.0)
        m = min(margins)
        if best is None or m > best[0]:
            best = (m, k / RATE_PHASES, margins)
    why = []
    wrong = sum(1 for x in best[2] if x <= 0)
    if wrong:
        why.append(f"{wrong} of {len(slots)} bits differ from the Verilog model at the best sampling phase")
    if not eye_ok(best[0], stated, cell.budget):
        why.append(f"eye {max(best[0], 0) * 1e3:.0f} mV < {cell.budget['eye_min_fraction']:.0%} of {stated * 1e3:.0f} mV")
    return {"f_ghz": fghz, "pass": not why, "why": why, "vce_max": vce_max(w, vce),
            "eye_mv": round(best[0] * 1e3, 1), "phase_ui": best[1], "bits": len(slots)}


PRBS_WARM, PRBS_MEAS = 8, 48    # data-rate run of a combinational cell: bits of warm-up, measured bits (PRBS7)


def prbs7(n, seed=0x7F):
    """n bits of PRBS7 (x^7 + x^6 + 1)."""
    out, s = [], seed
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


def data_rate_run(cell, corner, opr, gbps, fanout):
    """Combinational cell or buffer at gbps: PRBS7 on the input of its first arc (the other inputs static at that
    arc's sensitizing values), ramps of a quarter bit (at most the bench's SRC_RAMP); the same events drive the
    Verilog model. Pass: at the best common sampling phase (scanned over two bits after the input bit starts, so a
    delay beyond one bit is allowed) every measured bit equals the model's and the differential output reaches 90 %
    of the stated swing (eye >= 90 % of the stated swing). Load: fanout x input C on each output (with `load_ohm`)."""
    d = cell.desc
    ui = 1.0 / (gbps * 1e9)
    ramp = min(SRC_RAMP, ui / 4)
    arc = getattr(cell, "rate_arc", None) or arcs_of(cell)[0]
    ip = arc["from"]
    bits = prbs7(PRBS_WARM + PRBS_MEAS + 2)
    vdd, L = cell.head(corner)
    ev, events = [], []
    for k, b in enumerate(bits[1:], 1):   # bit k starts at k x ui (mid ramp)
        ev.append((k * ui - ramp / 2, b, ramp))
        events.append((k * ui - ramp / 2, ip, b))
    src, conn = sources(cell, opr["levels"], {ip: (ev, bits[0])}, arc["static"])
    _, cin = fanout_load(cell, opr)
    L += src + out_loads(cell, conn, fanout * cin * 1e-15) + ["Vdut vdd vdd_dut 0", cell.inst("DUT", conn, "vdd_dut")]
    vce = dut_vce(cell, conn)
    op, on, _, _ = d.outputs()[0]
    vecs = sorted({f"v({conn[op]})", f"v({conn[on]})"} | {v for _, c, e in vce for v in (c, e) if v})
    step = ui / 100
    run_dir = cell.run_dir(corner, f"rate_fo{fanout}/r{gbps:g}")
    slots = [(k * ui, (k + 1) * ui) for k in range(PRBS_WARM, PRBS_WARM + PRBS_MEAS)]
    init = {p: arc["static"].get(p, 0) for p, _, _, _ in d.data_inputs()}
    init[ip] = bits[0]
    # the model is sampled in the middle of each bit, away from every event (the testbench rounds times to 1 ps)
    vbits = verilog.run(cell.a.model, d, [(t0 + ramp / 2, p, v) for t0, p, v in events],
                        [(a + b) / 2 for a, b in slots], os.path.join(run_dir, "verilog"), init)
    tstop = (PRBS_WARM + PRBS_MEAS + 2) * ui
    try:
        w = tran_run(cell, run_dir, L, vecs, f"tran {step:.3e} {tstop:.4e} 0 {step:.3e}")["out"]
    except RuntimeError as e:
        return {"f_ghz": gbps, "pass": False, "why": [f"ngspice failed ({str(e).splitlines()[0][:80]})"],
                "vce_max": {}}
    t = w["time"]
    y = diff(w, f"v({conn[op]})", f"v({conn[on]})")
    stated, _ = C.stated_swing(d, corner)
    best = None
    for k in range(2 * RATE_PHASES):
        margins = []
        for (a, b), e in zip(slots, vbits):
            x = C.interp(t, y, a + (b - a) * k / RATE_PHASES)
            margins.append(x if e == "1" else -x if e == "0" else -9.0)
        m = min(margins)
        if best is None or m > best[0]:
            best = (m, k / RATE_PHASES, margins)
    why = []
    wrong = sum(1 for x in best[2] if x <= 0)
    if wrong:
        why.append(f"{wrong} of {len(slots)} bits differ from the Verilog model at the best sampling phase")
    if not eye_ok(best[0], stated, cell.budget):
        why.append(f"eye {max(best[0], 0) * 1e3:.0f} mV < {cell.budget['eye_min_fraction']:.0%} of {stated * 1e3:.0f} mV")
    return {"f_ghz": gbps, "pass": not why, "why": why, "vce_max": vce_max(w, vce),
            "eye_mv": round(best[0] * 1e3, 1), "phase_ui": best[1], "bits": len(slots)}


def toggle_sweep(cell, corner, opr, fanout, pool_map):
    """Toggle sweep (latch, dff: divide-by-2); a mux: its data-rate sweep (rate_run), the clock in the same grid;
    a combinational cell or buffer: its data-rate sweep (data_rate_run, PRBS7), the data rate in Gb/s on the grid."""
    done = {}
    run = {"mux": rate_run, "comb": data_rate_run, "buffer": data_rate_run}.get(cell.desc.kind, toggle_run)
    if run is data_rate_run:   # the arc (from the model's truth table) once, before the parallel runs
        cell.rate_arc = arcs_of(cell)[0]

    def batch(fs):
        fs = [f for f in fs if f not in done]
        for r in pool_map(lambda f: run(cell, corner, opr, f, fanout), fs):
            done[r["f_ghz"]] = r
    jobs = max(1, cell.a.jobs)
    for i in range(0, len(TOGGLE_GRID), jobs):
        fs = TOGGLE_GRID[i:i + jobs]
        batch(fs)
        if any(not done[f]["pass"] for f in fs):
            break

    def bounds():
        return pass_bounds({f: r["pass"] for f, r in done.items()})
    lo, hi = bounds()
    while lo is not None and hi is not None and hi - lo > 1:
        step = (hi - lo) / 3
        cands = sorted({int(round(lo + step)), int(round(lo + 2 * step))} - {lo, hi})
        if not cands:
            break
        batch(cands)
        lo, hi = bounds()
    vm = merge_vce(*[r["vce_max"] for r in done.values()])
    res = {"f_max_ghz": lo, "f_fail_ghz": hi, "runs": {f"{f:g}": done[f]["pass"] for f in sorted(done)},
           "vce_max": vm}
    if run is rate_run:   # two bits per clock period; the eye of every run
        res["data_rate_gbps"] = 2 * lo if lo is not None else None
        res["eye_mv"] = {f"{f:g}": done[f].get("eye_mv") for f in sorted(done)}
    if run is data_rate_run:   # the sweep's variable is the data rate itself
        res["data_rate_gbps"] = lo
        res["eye_mv"] = {f"{f:g}": done[f].get("eye_mv") for f in sorted(done)}
    return res


def eye_ok(v, stated, budget):
    """A rate's eye (or the smallest half-cycle swing of a divider) passes at the stated fraction of the stated
    swing (tech::CheckLimits::eye_min_fraction, budget.csv)."""
    return v >= budget["eye_min_fraction"] * stated


def interp2(tab, i1, i2, x, y):
    """Bilinear interpolation in an NLDM table (as a timer does inside it), for checks. A point outside the
    table's axes raises ValueError: a figure read past the table would be an extrapolation, not a table value."""
    def seg(ax, v):
        if not ax[0] <= v <= ax[-1]:
            raise ValueError(f"{v:g} lies outside the table's axis {ax[0]:g}..{ax[-1]:g}")
        for k in range(len(ax) - 1):
            if v <= ax[k + 1] or k == len(ax) - 2:
                return k, (v - ax[k]) / (ax[k + 1] - ax[k])
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    return ((1 - fa) * (1 - fb) * tab[a][b] + fa * (1 - fb) * tab[a + 1][b] + (1 - fa) * fb * tab[a][b + 1]
            + fa * fb * tab[a + 1][b + 1])


_ = math
