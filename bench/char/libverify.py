"""The Liberty views against CI's own re-simulation (issue 18), not against the stored results they were written from.

`make char-ci-x` re-simulates, on the cell's extracted netlist at every corner (typ, slow, fast): the operating
point (supply current, large-signal input capacitance of every input pin), every arc of the cell over the whole
NLDM grid (benches.CI_LOADS: every load), with the full run's own deck on the extracted netlist with its identical
parallel fingers merged (the same circuit; benches.Cell.prep), both input directions, the edges' directions kept, and for a
sequential cell
each setup and hold constraint at two data offsets that bracket it. verify() then reads the three Liberty files
and compares every entry type with that re-simulation:

  cell_rise, cell_fall, rise_transition, fall_transition of every timing group (each single-ended pin pair of each
      arc), at every re-simulated grid point (bilinear in the table, as a timer reads it): within the tolerance of the
      table's entry (tech::CheckLimits::liberty_resim_tolerance, budget.csv); rise and fall of a pin follow the
      pin's polarity (the negative pin of a pair rises when the pair falls);
  timing_sense: the sign with which the simulated output answers the simulated input edge, times the two pins'
      polarities (non_unate where the Verilog model's truth table has both senses);
  timing_type of a clock arc: the direction of the simulated clock edge on that pin (rising_edge / falling_edge);
  setup / hold (rise_constraint, fall_constraint): the re-simulated capture passes at one offset and fails at the
      other, so the constraint lies in a known interval (one scan step wide); the table must lie in it;
  pin capacitance: the large-signal input capacitance of that pin at that corner, within the tolerance;
  cell_leakage_power: supply current x VDD at that corner, within the tolerance;
  function of every output pin and the ff / latch group (verify_logic): against the Verilog model's truth table
      (combinational) or what the re-simulated arcs did (sequential);
  and completeness: every timing group of the file is one that was re-simulated, and every re-simulated one is there.

And of each file as a whole (issues 27, 29):
  the header's conditions (verify_header): nom_temperature, operating_conditions temperature against the temperature
      ngspice reported for every CI run of that corner; nom_voltage, operating_conditions voltage, voltage_map VDD
      against the supply of those runs' decks; voltage_map VB against the VB CI's levels run measured; the comment's
      corner text (model corners, temperature, supply) against the corner libraries the decks loaded; the
      operating_conditions name and default_operating_conditions against the file's corner. Voltages as liberty.py
      writes them (liberty.HEADER_DIGITS), everything else exactly;
  the limits (liberty.limit_faults): an input transition or a load a timer may use must lie inside every table
      it reads (default_max_transition / max_transition, max_capacitance present and no larger than the tables'
      largest index).

Failures are lines 'FAIL liberty <cell> <corner>: <arc or pin>: <table or attribute> ...' naming the file.
"""
import os

import benches as B
import common as C
import liberty

SENSE_OF_SIGN = {1: "positive_unate", -1: "negative_unate"}


def _timings(pin_group):
    return [t for t in pin_group["groups"] if t["type"] == "timing"]


def _within(got, want, tol):
    """got (re-simulated) within tol of want (the table's entry)."""
    if got is None or want is None:
        return False
    return abs(got - want) <= tol * abs(want) + 1e-12


def largest_deviation(devs):
    """(deviation, entry) of the LARGEST deviation of [(deviation, entry)] (the later one of equal ones), (0.0, '')
    if none: the figure each line of the Liberty check reports."""
    return max(reversed(devs), key=lambda x: x[0], default=(0.0, ""))


def bracket(tests):
    """(lo, hi) of a re-simulated constraint's tests [(offset ps, passed)]: the LARGEST offset at which the capture
    fails and the SMALLEST at which it passes (None where there is none)."""
    return (max([x for x, ok in tests if not ok], default=None),
            min([x for x, ok in tests if ok], default=None))


class Report:
    def __init__(self, cell, corner, path, kind="liberty"):
        self.cell, self.corner, self.path, self.kind = cell, corner, os.path.basename(path), kind
        self.msgs, self.count, self.devs = [], 0, []

    @property
    def worst(self):
        """(deviation, entry): the largest deviation of the entries within the tolerance."""
        return largest_deviation(self.devs)

    def fail(self, what):
        self.msgs.append(f"FAIL {self.kind} {self.cell} {self.corner}: {what} ({self.path})")

    def value(self, what, got, want, tol, unit):
        """One compared entry: got re-simulated, want in the file."""
        self.count += 1
        if _within(got, want, tol):
            self.devs.append((abs(got - want) / abs(want) if want else 0.0, what))
            return True
        dev = "" if got is None or not want else f", {abs(got - want) / abs(want) * 100:.1f} % of the entry"
        self.fail(f"{what}: {want:.4g} {unit} in the file, re-simulated "
                  f"{'nothing' if got is None else f'{got:.4g} {unit}'} (more than {tol * 100:.0f} % apart{dev})")
        return False


def lib_eval(expr, env):
    """A Liberty boolean function (names, ! & | * + and parentheses) at the pin values env (0/1)."""
    import re
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!&|*+()]", expr)
    py = " ".join({"!": "not", "&": "and", "*": "and", "|": "or", "+": "or"}.get(t, t) if t in "!&|*+()" else
                  f"_v[{t!r}]" for t in toks)
    return int(bool(eval(py, {"__builtins__": {}}, {"_v": env})))


def verify_logic(rep, ci, d, cg, pins):
    """The output functions and the storage group: a combinational cell's functions against the Verilog model's
    truth table of the CI run (ci["truth"]; the model is the one CI's bit pattern holds to the extracted netlist);
    a sequential cell's storage group and functions against what its re-simulated arcs did (the clock level at
    which the data passed, the clock edge that moved the output)."""
    se = d.single_ended()
    arcs = [a["arc"] for a in ci["corners"][rep.corner].get("arcs", {}).values()]
    if not arcs:
        return
    outs = [(pos, neg) for pos, neg, _, _ in d.outputs()]
    fn = {p: pins[p]["attrs"].get("function") for p in se if p in pins and se[p][2] == "output"}
    if not d.seq():
        t = ci.get("truth")
        if not t:
            rep.fail("function: CI kept no truth table of the Verilog model")
            return
        for k, (pos, neg) in enumerate(outs):
            for pin, pol in ((pos, 1), (neg, -1)):
                rep.count += 1
                if not fn.get(pin):
                    rep.fail(f"pin {pin}: function missing")
                    continue
                for bits, o in t["rows"]:
                    env = dict(zip(t["inputs"], bits))
                    want = int(o[k]) if pol > 0 else 1 - int(o[k])
                    got = lib_eval(fn[pin], env)
                    if got != want:
                        rep.fail(f"pin {pin}: function \"{fn[pin]}\" gives {got} at "
                                 + " ".join(f"{p}={v}" for p, v in env.items())
                                 + f", the Verilog model {want}")
                        break
        return
    groups = [g for g in cg["groups"] if g["type"] in ("ff", "latch")]
    clock = d.clock
    edge = next((a for a in arcs if a["type"] == "rising_edge"), None)
    passing = next((a for a in arcs if a["type"] == "combinational"), None)
    rep.count += 1
    if len(groups) != 1:
        rep.fail(f"storage group: {len(groups)} ff/latch groups in the file, one expected")
        return
    g = groups[0]
    if d.kind == "dff":
        # the re-simulated clock edge that moved the output (the positive clock pin rising)
        want = {"type": "ff", "clocked_on": clock, "next_state": d.capture_input()}
    else:
        # a latch: transparent at the clock level its data arc was re-simulated with; the mux's latch likewise at
        # the level its passing arc was (it re-times the other data input, shown after the rising edge)
        lvl = passing["static"].get(clock)
        want = {"type": "latch", "enable": clock if lvl else f"!{clock}",
                "data_in": passing["from"] if d.kind == "latch" else edge.get("shows")}
    for key, v in want.items():
        have = g["type"] if key == "type" else g["attrs"].get(key)
        if have != v:
            rep.fail(f"storage group ({g['type']}): {key} {have!r} in the file, the re-simulated arcs say {v!r}")
    for pos, neg in outs:
        for pin, pol in ((pos, 1), (neg, -1)):
            rep.count += 1
            f = fn.get(pin)
            if not f:
                rep.fail(f"pin {pin}: function missing")
                continue
            bad = None
            for ck in (0, 1):
                for iq in (0, 1):
                    for b in (0, 1):
                        env = {"IQ": iq, "IQN": 1 - iq, clock: ck, se[clock][1]: 1 - ck}
                        if d.kind == "mux":   # the latch while the clock is high, the passing input while it is low
                            env[passing["from"]] = b
                            want_v = iq if ck else b
                        else:
                            want_v = iq
                        want_v = want_v if pol > 0 else 1 - want_v
                        try:
                            got = lib_eval(f, env)
                        except (KeyError, SyntaxError, TypeError, NameError):
                            got = None
                        if got != want_v and bad is None:
                            bad = (env, got, want_v)
            if bad:
                rep.fail(f"pin {pin}: function \"{f}\" gives {bad[1]} at "
                         + " ".join(f"{p}={v}" for p, v in bad[0].items()) + f", the re-simulated cell {bad[2]}")


def verify_cell(ci, corner, cg, tpls, path, tol, desc):
    """Failure lines and (entries compared, worst deviation) of one cell at one corner."""
    d = desc
    se = d.single_ended()
    rep = Report(ci["cell"], corner, path)
    r = ci["corners"].get(corner)
    if cg is None:
        rep.fail("the cell is missing from the file")
        return rep
    if not r or "op" not in r:
        rep.fail("CI did not re-simulate this corner (make char-ci-x writes every corner)")
        return rep
    op = r["op"]
    pins = {g["args"][0]: g for g in cg["groups"] if g["type"] == "pin"}
    # leakage: the supply current the cell draws (a termination carries its driver's current: 0)
    want_leak = op["idd_ma"] * op["vdd"] if ("logic" in d.benches or d.kind == "bias") else 0.0
    got_leak = cg["attrs"].get("cell_leakage_power")
    if got_leak is None:
        rep.fail("cell_leakage_power missing")
    elif want_leak == 0.0:
        rep.count += 1
        if float(got_leak) != 0.0:
            rep.fail(f"cell_leakage_power {got_leak} in the file, the cell has no current of its own (0)")
    else:
        rep.value("cell_leakage_power", want_leak, float(got_leak), tol, "mW")
    # pin capacitance: the large-signal input capacitance at this corner
    for p, c in sorted(op["cin_ff"].items()):
        g = pins.get(p)
        if g is None or "capacitance" not in g["attrs"]:
            rep.fail(f"pin {p}: no capacitance in the file")
            continue
        rep.value(f"pin {p} capacitance", c, float(g["attrs"]["capacitance"]), tol, "fF")
    used = set()
    verify_logic(rep, ci, d, cg, pins)
    # arcs
    for aid, ar in sorted(r.get("arcs", {}).items()):
        arc, res = ar["arc"], ar["result"]
        fpos, fneg = arc["from"], se[arc["from"]][1]
        opos, oneg = arc["to"], se[arc["to"]][1]
        name = f"{fpos}->{opos}"
        edges = res.get("edges") or []
        if not edges:
            rep.fail(f"{name}: the re-simulation kept no edge directions")
            continue
        comb = arc["type"] == "combinational"
        if comb:
            signs = {e["input"] * e["output"] for e in edges}
            sim_sign = signs.pop() if len(signs) == 1 else 0
            if arc["sense"] != "non_unate" and SENSE_OF_SIGN.get(sim_sign) != arc["sense"]:
                rep.fail(f"{name}: the simulated output answers the input with sign {sim_sign:+d}, the Verilog "
                         f"model's truth table says {arc['sense']}")
        else:
            clk = {e["input"] for e in edges}
            if len(clk) != 1:
                rep.fail(f"{name}: the re-simulated clock edges go both ways")
                continue
            clk_dir = clk.pop()
        for rel, ipol in ((fpos, 1), (fneg, -1)):
            for pin, opol in ((opos, 1), (oneg, -1)):
                what = f"{rel}->{pin}"
                if pin not in pins:
                    rep.fail(f"{what}: pin {pin} missing")
                    continue
                groups = [t for t in _timings(pins[pin]) if t["attrs"].get("related_pin") == rel]
                if comb:
                    want_type = "combinational"
                    want_sense = "non_unate" if arc["sense"] == "non_unate" else SENSE_OF_SIGN.get(sim_sign * ipol * opol)
                    if want_sense is None:   # (reported above: the simulation and the model disagree)
                        continue
                else:
                    want_type = "rising_edge" if clk_dir * ipol > 0 else "falling_edge"
                    want_sense = None
                cand = [t for t in groups if t["attrs"].get("timing_type", "combinational") == want_type]
                if len(cand) != 1:
                    have = ", ".join(t["attrs"].get("timing_type", "combinational") for t in groups)
                    rep.fail(f"{what}: timing_type: the simulated {'clock edge' if not comb else 'arc'} is "
                             f"{want_type}; " + (f"the file's groups for this pin pair are: {have}" if have else
                                                 "the timing group is missing from the file"))
                    continue
                t = cand[0]
                used.add(id(t))
                sense = t["attrs"].get("timing_sense")
                rep.count += 1
                if want_sense and sense != want_sense:
                    rep.fail(f"{what}: timing_sense: {sense or 'missing'} in the file, the re-simulation gives "
                             f"{want_sense} (the output {'follows' if sim_sign * ipol * opol > 0 else 'opposes'} the "
                             f"input)")
                elif not want_sense and sense not in (None, "non_unate"):
                    rep.fail(f"{what}: timing_sense {sense} on a clock-edge arc (the output follows the data)")
                # rise/fall of this pin: the pair's rise for the positive pin, its fall for the negative one
                for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    sim_key = key if opol > 0 else key.replace("rise", "@").replace("fall", "rise").replace("@", "fall")
                    tb = liberty.lut_of(tpls, t, key)
                    if tb is None or tb[0] is None:
                        rep.fail(f"{what}: no {key} table")
                        continue
                    i1, i2, vals = tb
                    for i, tr in enumerate(res["index_1"]):
                        for j, ld in enumerate(res["index_2"]):
                            try:
                                want = B.interp2(vals, i1, i2, tr, ld)
                            except ValueError as e:   # the file's table does not reach this re-simulated point
                                rep.count += 1
                                rep.fail(f"{what} {key} at {tr:g} ps, {ld:g} fF: {e}")
                                continue
                            rep.value(f"{what} {key} at {tr:g} ps, {ld:g} fF", res[sim_key][i][j], want, tol, "ps")
    # setup / hold of the captured data pin against both clock pins
    if d.seq():
        cp, cn, _, _ = d.clock_pair()
        dp = d.capture_input()
        dn = se[dp][1]
        step = B.SCAN_PS[1] - B.SCAN_PS[0]
        capture = {cp: "falling" if d.kind == "latch" else "rising"}
        capture[cn] = {"falling": "rising", "rising": "falling"}[capture[cp]]
        for which in ("setup", "hold"):
            tests = r.get("constraints", {}).get(which, {}).get("tests", [])
            for pin, ppol in ((dp, 1), (dn, -1)):
                for clk in (cp, cn):
                    ttype = f"{which}_{capture[clk]}"
                    groups = [t for t in _timings(pins.get(pin, {"groups": []}))
                              if t["attrs"].get("related_pin") == clk and t["attrs"].get("timing_type") == ttype]
                    for key, v in (("rise_constraint", 1 if ppol > 0 else 0), ("fall_constraint", 0 if ppol > 0 else 1)):
                        mine = [(s, ok) for s, vv, ok in tests if vv == v]
                        what = f"{pin} {ttype} (related_pin {clk}) {key}"
                        if not groups:
                            if mine:
                                rep.fail(f"{what}: missing (the re-simulation captures the data)")
                            continue
                        used.update(id(t) for t in groups)
                        tb = liberty.lut_of(tpls, groups[0], key)
                        if not mine:
                            rep.fail(f"{what}: in the file, not re-simulated (no stored constraint to bracket)")
                            continue
                        if tb is None:
                            rep.fail(f"{what}: missing")
                            continue
                        s = tb[2][0][0]
                        lo, hi = bracket(mine)   # the capture fails at lo and passes at hi
                        rep.count += 1
                        # the scan's constraint is the first grid offset from which the capture passes: above the
                        # failing offset, less than one step above the passing one
                        if (lo is not None and s <= lo) or (hi is not None and s >= hi + step):
                            rep.fail(f"{what}: {s:g} ps in the file; the re-simulated capture "
                                     + (f"fails at {lo:g} ps" if lo is not None else "")
                                     + (" and " if lo is not None and hi is not None else "")
                                     + (f"passes at {hi:g} ps" if hi is not None else "")
                                     + f", so it lies in ({lo if lo is not None else '-inf'}, "
                                       f"{hi + step if hi is not None else 'inf'}) ps")
    # completeness: no timing group in the file that CI did not re-simulate
    for p, g in sorted(pins.items()):
        for t in _timings(g):
            if id(t) not in used:
                rep.fail(f"{t['attrs'].get('related_pin')}->{p}: a timing group "
                         f"({t['attrs'].get('timing_type', 'combinational')}) that CI did not re-simulate")
    return rep


def verify_stored(ci, ch, tol, say=print):
    """The stored results the datasheet and the README figure table are written from (cells/x/char.json, ch) against
    CI's re-simulation (ci): per corner the static supply current and every pin's input capacitance; at the bit
    pattern's corners the swing of every output (and pair) and the bit pattern's supply current and largest HBT Vce.
    Failure lines 'FAIL stored <cell> <corner>: <figure> ...'."""
    cell = ci["cell"]
    msgs, n = [], 0
    for corner, r in sorted(ci["corners"].items()):
        st = ch["corners"].get(corner)
        rep = Report(cell, corner, os.path.join("cells", cell, "char.json"), kind="stored")
        if st is None:
            msgs.append(f"FAIL stored {cell} {corner}: cells/{cell}/char.json has no {corner} results")
            continue
        pairs = [("static supply current", r["op"]["idd_ma"], st["op"]["idd_ma"], "mA")]
        pairs += [(f"pin {p} input capacitance", c, st["op"]["cin_ff"].get(p), "fF")
                  for p, c in sorted(r["op"]["cin_ff"].items())]
        if "bits" in r:
            b, sb = r["bits"], st.get("bits", {})
            pairs += [("bit-pattern supply current", b["idd_ma"], sb.get("idd_ma"), "mA")]
            pairs += [(f"{k} swing", v * 1e3, (sb.get("swing_v", {}).get(k) or 0) * 1e3 or None, "mV")
                      for k, v in sorted(b["swing_v"].items())]
            if b.get("vce_max") and sb.get("vce_max"):
                pairs += [("largest HBT Vce of the bit pattern", B.worst_device(b["vce_max"])[1],
                           B.worst_device(sb["vce_max"])[1], "V")]
        for what, got, want, unit in pairs:
            if want is None:
                rep.fail(f"{what}: not in the stored results")
                continue
            rep.value(what, got, want, tol, unit)
        n += rep.count
        msgs += rep.msgs
    say(f"stored results {cell}: {n} figures of cells/{cell}/char.json against CI's re-simulation, "
        f"{len(msgs)} outside {tol * 100:.0f} %")
    return msgs


def _same(got, want):
    """Two header values: equal as numbers where both are numbers, else as text."""
    def num(v):
        try:
            return float(v)
        except (TypeError, ValueError):
            return None
    g, w = num(got), num(want)
    return g == w if g is not None and w is not None else got == want


def verify_header(lib, corner, path, cis, bias_cells=()):
    """The header of one file against the conditions every CI run of that corner recorded (ci.json corners[c]
    ['conditions']). Returns the Report ('FAIL liberty library <corner>: <attribute> <file's value> in the file;
    CI's runs of <corner> ran at <their value> ... (<file>)')."""
    rep = Report("library", corner, path)
    hv = liberty.header_values(lib)
    conds = [(ci["cell"], ci["corners"][corner].get("conditions")) for ci in cis if corner in ci["corners"]]
    for cell, c in conds:
        if not c:
            rep.fail(f"CI's run of {cell} recorded no conditions for this corner (make char-ci-{cell})")
    conds = [(cell, c) for cell, c in conds if c]
    if not conds:
        rep.fail("no CI run of this corner to hold the header to")
        return rep

    def one(key, cells=None):
        """The value every CI run (of cells) ran at; None (after a failure line) where they disagree."""
        vals = {}
        for cell, c in conds:
            if cells is None or cell in cells:
                v = c.get(key)
                vals.setdefault(repr(v), (v, []))[1].append(cell)
        if len(vals) > 1 or any(isinstance(v, list) for v, _ in vals.values()):
            rep.fail(f"CI's runs of this corner did not run at one {key}: " + "; ".join(
                f"{v} ({', '.join(cs)})" for v, cs in vals.values()))
            return None
        if vals and next(iter(vals.values()))[0] is None:
            rep.fail(f"CI's runs of this corner did not state their {key} (ci.json conditions)")
        return next(iter(vals.values()))[0] if vals else None

    def cmp(attr, got, want, how):
        """got: the file's text; want: CI's value written the way the file writes it; how: '... {}' saying what CI's
        runs did with it."""
        rep.count += 1
        if want is None:
            return
        if got is None:
            rep.fail(f"{attr} missing from the file; {how.format(want)}")
        elif not _same(got, want):
            rep.fail(f"{attr} {got} in the file; {how.format(want)}")
    temp = one("temp_c")
    vdd = one("vdd_v")
    models = [one(k) for k in ("mos", "hbt", "res")]
    # VB: the levels run of every cell that is not a bias cell (a bias cell's own run measures its extracted output)
    vb = one("vb_v", {ci["cell"] for ci in cis if ci["cell"] not in bias_cells})
    t_txt = None if temp is None else liberty.f(temp)
    v_txt = None if vdd is None else liberty.f(vdd, liberty.HEADER_DIGITS)
    for attr in ("nom_temperature", "operating_conditions temperature"):
        cmp(attr, hv[attr], t_txt, f"CI's runs of {corner} ran at {{}} C (the analysis temperature ngspice reported)")
    for attr in ("nom_voltage", "operating_conditions voltage", "voltage_map VDD"):
        cmp(attr, hv[attr], v_txt, f"CI's runs of {corner} ran at VDD {{}} V (their decks' supply)")
    if vb is not None:
        cmp("voltage_map VB", hv["voltage_map VB"], liberty.f(vb, liberty.HEADER_DIGITS),
            f"CI's levels runs of {corner} measured VB {{}} V")
    for attr in ("operating_conditions name", "default_operating_conditions"):
        cmp(attr, hv[attr], corner, "the file is of corner {}")
    rep.count += 1
    m = liberty.COMMENT_RE.search(hv["comment"] or "")
    if not m:
        rep.fail(f"comment: \"{hv['comment']}\" does not state the corner's conditions (corner <name> (<mos> <hbt> "
                 f"<res>, <T> C, VDD <V> V))")
    else:
        said = {"corner": m.group(1), "MOS models": m.group(2), "HBT models": m.group(3), "resistor models": m.group(4),
                "temperature": m.group(5), "VDD": m.group(6)}
        want = {"corner": corner, "MOS models": models[0], "HBT models": models[1], "resistor models": models[2],
                "temperature": t_txt, "VDD": v_txt}
        for k, w in want.items():
            if w is not None and not _same(said[k], w):
                rep.fail(f"comment: {k} {said[k]} in the file's corner text; "
                         + (f"the file is of corner {w}" if k == "corner" else f"CI's runs of {corner} ran with {w}"))
    return rep


_FAULTS = {}


def verify_limits(lib, corner, path):
    """liberty.limit_faults of one file as failure lines ('FAIL liberty <cell or library> <corner>: ...')."""
    reps = {}
    if id(lib) not in _FAULTS:   # (a tree of _parse lives as long as the process: its id is its own)
        _FAULTS[id(lib)] = liberty.limit_faults(lib)
    for cell, what in _FAULTS[id(lib)]:
        reps.setdefault(cell, Report(cell or "library", corner, path)).fail(what)
    return [m for r in reps.values() for m in r.msgs]


_PARSED, _DESCS = {}, {}


def _desc(cell):
    if cell not in _DESCS:
        _DESCS[cell] = C.Desc(os.path.join(C.ROOT, "cells", cell, f"{cell}.desc"))
    return _DESCS[cell]


def _parse(path):
    """liberty.parse of a file, kept per text for the process (the selftest's damaged copies share two of their three
    files with the committed ones; nothing here changes a parsed tree)."""
    text = open(path).read()
    if text not in _PARSED:
        _PARSED[text] = liberty.parse(path, text)
    return _PARSED[text]


def verify(cis, libdir, tol, say=print, every_cell=False):
    """Every cell of cis (ci.json contents) in the three Liberty files of libdir. Returns the failure lines.
    every_cell: also every cell of the files must be one of cis (re-simulated)."""
    msgs = []
    descs = {ci["cell"]: _desc(ci["cell"]) for ci in cis}
    for corner in C.CORNER_ORDER:
        path = os.path.join(libdir, f"rulegrid_{corner}.lib")
        if not os.path.exists(path):
            msgs.append(f"FAIL liberty: {path} missing")
            continue
        lib = _parse(path)
        tpls = {g["args"][0]: g for g in lib["groups"] if g["type"] == "lu_table_template"}
        cells = {g["args"][0]: g for g in lib["groups"] if g["type"] == "cell"}
        hrep = verify_header(lib, corner, path, cis, {c for c, d in descs.items() if d.kind == "bias"})
        lim = verify_limits(lib, corner, path)
        say(f"liberty check {os.path.basename(path)}: header, {hrep.count} conditions against the conditions CI's "
            f"runs of {corner} ran at, {len(hrep.msgs)} wrong; limits: {len(lim)} past the tables")
        msgs += hrep.msgs + lim
        if every_cell:
            for name in sorted(set(cells) - set(descs)):
                msgs.append(f"FAIL liberty {name} {corner}: in {os.path.basename(path)}, not re-simulated by CI")
        for ci in sorted(cis, key=lambda x: x["cell"]):
            rep = verify_cell(ci, corner, cells.get(ci["cell"]), tpls, path, tol, descs[ci["cell"]])
            worst = f"; largest deviation {rep.worst[0] * 100:.1f} % ({rep.worst[1]})" if rep.worst[1] else ""
            say(f"liberty check {ci['cell']} {corner}: {rep.count} entries of {os.path.basename(path)} against "
                f"CI's re-simulation, {len(rep.msgs)} outside {tol * 100:.0f} % or wrong{worst}")
            msgs += rep.msgs
    return msgs


# ---------------------------------------------------------------- commands
def _load(paths):
    import json
    return [json.load(open(p)) for p in paths]


def stored_results(cell):
    import json
    return json.load(open(os.path.join(C.ROOT, "cells", cell, "char.json")))


# damaged copies of the stored results (in memory): kind -> (what, the word the failure line must hold, how)
STORED_DAMAGE = {
    "idd": ("the static supply current of the stored results x 1.5", "static supply current",
            lambda r: r["op"].__setitem__("idd_ma", r["op"]["idd_ma"] * 1.5)),
    "swing": ("every stored swing x 1.5", "swing",
              lambda r: r.get("bits") and r["bits"].__setitem__("swing_v", {k: v * 1.5 for k, v in
                                                                              r["bits"]["swing_v"].items()})),
}


def _copy_lib(libdir, dst, replace=None):
    """dst: a copy of the three Liberty files of libdir; replace: a file standing in place of the one of its
    corner (the corner from its name: rulegrid_<corner>...lib)."""
    import re
    import shutil
    os.makedirs(dst, exist_ok=True)
    for c in C.CORNER_ORDER:
        shutil.copy(os.path.join(libdir, f"rulegrid_{c}.lib"), os.path.join(dst, f"rulegrid_{c}.lib"))
    if replace:
        m = re.match(r"rulegrid_(typ|slow|fast)", os.path.basename(replace))
        if not m:
            raise SystemExit(f"libverify: {replace}: the file name does not say its corner (rulegrid_<corner>...)")
        shutil.copy(replace, os.path.join(dst, f"rulegrid_{m.group(1)}.lib"))
        return m.group(1)
    return None


def _largest_change(text_a, text_b, cell):
    """Largest relative change between the first cell_rise tables of cell in two Liberty texts."""
    import re
    tabs = []
    for t in (text_a, text_b):
        a, b = liberty.cell_span(t, cell)
        m = re.search(r"cell_rise \(\w+\) \{\s*values \(([^;]*)\);", t[a:b])
        tabs.append([float(x) for r in re.findall(r'"([^"]*)"', m.group(1)) for x in r.split(",")])
    return max(abs(y - x) / abs(x) for x, y in zip(*tabs) if x)


def cmd_selftest(cis, libdir, tol, out):
    """Each kind of damaged entry (liberty.DAMAGE_KINDS), of each cell in cis, in one corner's file (the kinds
    take the corners in turn), must fail naming the cell, the corner and the entry."""
    bad = 0
    first_cell = {}
    for c in C.CORNER_ORDER:
        import re
        m = re.search(r"^  cell \((\w+)\) \{", open(os.path.join(libdir, f"rulegrid_{c}.lib")).read(), re.M)
        first_cell[c] = m.group(1) if m else None
    for ci in cis:
        cell = ci["cell"]
        cases = []   # (kind, corner, what, word, damaged text, the subject the failure line must name)
        k = 0
        for kind, (what, word) in liberty.DAMAGE_KINDS.items():
            if kind in liberty.FILE_KINDS:
                continue
            corner = C.CORNER_ORDER[k % len(C.CORNER_ORDER)]
            k += 1
            src = os.path.join(libdir, f"rulegrid_{corner}.lib")
            cases.append((kind, corner, what, word,
                          liberty.damage_text(open(src).read(), cell, kind, B.SCAN_PS[1] - B.SCAN_PS[0]), cell))
        # the kinds of the whole file, with the file's first cell (once per file set): default_max_transition past
        # the tables; each header condition made the one of the first other corner whose file states another
        for kind in liberty.FILE_KINDS:
            what, word = liberty.DAMAGE_KINDS[kind]
            subs = liberty.HEADER_ATTRS if kind == "header" else (None,)
            for attr in subs:
                corner = C.CORNER_ORDER[k % len(C.CORNER_ORDER)]
                k += 1
                if first_cell[corner] != cell:
                    continue
                text, src = None, open(os.path.join(libdir, f"rulegrid_{corner}.lib")).read()
                for oc in [c for c in C.CORNER_ORDER if c != corner] if attr else [None]:
                    other = open(os.path.join(libdir, f"rulegrid_{oc}.lib")).read() if oc else None
                    text = liberty.damage_text(src, cell, kind, attr=attr, other=other)
                    if text is not None:
                        what_k = f"{attr} made the {oc} file's" if attr else what
                        break
                else:
                    what_k = what
                w = {"default_operating_conditions": "operating_conditions", None: word}.get(attr, attr)
                cases.append((f"{kind}-{attr}" if attr else kind, corner, what_k, w, text, "library"))
        for kind, corner, what, word, text, subject in cases:
            src = os.path.join(libdir, f"rulegrid_{corner}.lib")
            if text is None and subject == "library":
                bad += 1
                print(f"libverify selftest {corner}: {what}: no damaged copy could be made (every other corner's file "
                      f"states the same): the check of it is not exercised")
                continue
            if text is None:
                continue   # the cell has no such entry
            dst = os.path.join(out, cell, kind.replace(" ", "_"))
            _copy_lib(libdir, dst)
            open(os.path.join(dst, f"rulegrid_{corner}.lib"), "w").write(text)
            msgs = verify(cis, dst, tol, say=lambda *_: None)
            named = [m for m in msgs if f"liberty {subject} {corner}:" in m and word in m]
            others = [m for m in msgs if f"liberty {subject} {corner}:" not in m]
            if kind == "transpose" and _largest_change(open(src).read(), text, cell) <= tol:
                # a table close to its own transpose: no entry moves by more than the tolerance, not a fault the
                # check may report; it must be accepted
                ch = _largest_change(open(src).read(), text, cell)
                if msgs:
                    bad += 1
                    print(f"libverify selftest {cell} {corner}: {what}: no entry moves by more than "
                          f"{tol * 100:.0f} % (largest {ch * 100:.1f} %), yet it was REJECTED: {msgs[0]}")
                else:
                    print(f"libverify selftest {cell} {corner}: {what}: no entry moves by more than {tol * 100:.0f} % "
                          f"(largest {ch * 100:.1f} %): accepted, as it must be")
            elif named and not others:
                print(f"libverify selftest {cell} {corner}: {what}: caught ({named[0]})")
            else:
                bad += 1
                print(f"libverify selftest {cell} {corner}: {what}: NOT caught as such "
                      f"({len(named)} lines naming it, {len(others)} about something else)")
                for m in (msgs or ["(no failure at all)"])[:5]:
                    print("  " + m)
        # the stored results (cells/x/char.json) the datasheet and README table are written from
        import copy
        for k, (kind, (what, word, how)) in enumerate(STORED_DAMAGE.items()):
            corner = C.CORNER_ORDER[k % len(C.CORNER_ORDER)]
            ch = copy.deepcopy(stored_results(cell))
            if how(ch["corners"][corner]) is False or ch == stored_results(cell):
                continue   # (no bit pattern in this cell: no swing)
            msgs = verify_stored(ci, ch, tol, say=lambda *_: None)
            named = [m for m in msgs if f"stored {cell} {corner}:" in m and word in m]
            if named and len(named) == len(msgs):
                print(f"libverify selftest {cell} {corner}: {what}: caught ({named[0]})")
            else:
                bad += 1
                print(f"libverify selftest {cell} {corner}: {what}: NOT caught as such ({msgs[:2]})")
    return 1 if bad else 0


def cmd_case(cis, libdir, tol, out, replace, expect, names):
    """A Liberty file standing in place of the committed one of its corner: 'reject' (failure lines, one of them
    holding every word of names) or 'accept' (no failure)."""
    dst = os.path.join(out, os.path.basename(os.path.dirname(os.path.abspath(replace))) + "_" +
                       os.path.basename(replace).replace(".lib", ""))
    corner = _copy_lib(libdir, dst, replace)
    msgs = verify(cis, dst, tol, say=lambda *_: None, every_cell=True)
    groups = [g for g in (names or [[]]) if g is not None] or [[]]
    found = [[m for m in msgs if all(w in m for w in g)] for g in groups]
    named = [f[0] for f in found if f]
    if expect == "reject":
        ok = bool(msgs) and all(found)
        print(f"libverify case {replace} ({corner}): {'rejected' if msgs else 'ACCEPTED'}"
              + (f": {named[0]}" if named else "")
              + "".join(f" (no failure line names {' + '.join(g)})" for g, f in zip(groups, found) if not f and msgs)
              + ("" if ok else " -- expected a rejection naming " + "; ".join(" + ".join(g) for g in groups)))
        for m in named[1:]:
            print(f"  and: {m}")
        if msgs and len(msgs) > 1:
            print(f"  ({len(msgs)} failure lines; the first: {msgs[0]})")
    else:
        ok = not msgs
        print(f"libverify case {replace} ({corner}): {'accepted' if ok else 'REJECTED'}"
              + ("" if ok else f" -- expected to be accepted: {msgs[0]}"))
    return 0 if ok else 1


def main():
    import argparse
    import sys
    ap = argparse.ArgumentParser(description="Liberty files against CI's re-simulation (see the module text)")
    ap.add_argument("cmd", choices=["check", "selftest", "case"])
    ap.add_argument("--ci", nargs="+", required=True, help="ci.json of every cell to check")
    ap.add_argument("--lib", default=os.path.join(C.ROOT, "lib"))
    ap.add_argument("--budget", required=True, help="build/sizing/budget.csv (the tolerance)")
    ap.add_argument("--out", default=os.path.join(C.ROOT, "build", "libverify"))
    ap.add_argument("--replace", help="case: a Liberty file standing in place of the committed one of its corner")
    ap.add_argument("--expect", choices=["reject", "accept"])
    ap.add_argument("--names", nargs="*", action="append", default=None,
                    help="case: words a failure line must hold (repeated: each group by some line)")
    a = ap.parse_args()
    cis = _load(a.ci)
    tol = C.read_budget(a.budget)["liberty_resim_tolerance"]
    if a.cmd == "check":
        msgs = verify(cis, a.lib, tol, every_cell=True)
        for ci in cis:
            msgs += verify_stored(ci, stored_results(ci["cell"]), tol)
        for m in msgs:
            print(m)
        if not msgs:
            print(f"libverify: {len(cis)} cells, every entry of {a.lib}/rulegrid_{{typ,slow,fast}}.lib and every "
                  f"re-simulated figure of cells/*/char.json within {tol * 100:.0f} % of CI's re-simulation")
        return 3 if msgs else 0
    if a.cmd == "selftest":
        return cmd_selftest(cis, a.lib, tol, os.path.join(a.out, "selftest"))
    if not a.replace or not a.expect:
        raise SystemExit("libverify case: --replace FILE --expect reject|accept")
    return cmd_case(cis, a.lib, tol, os.path.join(a.out, "case"), a.replace, a.expect, a.names)


if __name__ == "__main__":
    import sys
    sys.exit(main())
