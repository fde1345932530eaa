#!/usr/bin/env python3
"""Transient of the EXTRACTED q = 4 PRBS macro (issue 13 item 4): the klayout-pex netlist of the merged, routed
macro (2.5D, CC: every device of every cell, the cells' and the macro wiring's capacitances to ground and to each
other; no wire resistance) with the cells that have no layout yet (rg_bias_1, rg_bufo50_1: reserved slots) from
their hand CDLs on the nets the labels named (VB0, VB1, m0/mn0, m1/mn1, OUT*). ngspice 45, the kit's corner
models, an ideal differential clock at CK/CKN, as prbs/macro_spice.py (the schematic run) does.

    xrun.py --pex NET.spice --q 4 --clock-ghz F --corner typ --out DIR [--clocks 34] [--warmup 16]
            [--damage-tap]  (u_x0's A input pair moved from s3/sn3 to s4/sn4 in the extracted netlist: must FAIL)

Pass: after --warmup clocks each lane's next 32 bits equal the reference LFSR (prbs/ref_lfsr.v's sequence,
prbs/macro_spice.py's reference()) at one shift, the lanes' shifts differ as the Icarus proof found, and every HBT's
Vce (extracted macro and schematic cells) stays below vce_limit (build/sizing/budget.csv). Reported: sampling
phase, smallest |differential| at it, supply current of the extracted part and of the schematic cells, power per
lane and the FOM of the paper's eq. (9) on a PASS (prbs/macro_spice.py fom9()), worst Vce. The operating point is
found as the schematic run finds it (prbs/macro_spice.py OP_LINES: ngspice's transient op alone; --default-op for
ngspice's own sequence). DIR/result.txt and DIR/result.json; exit 1 on FAIL.
"""
import argparse, json, os, re, sys, time

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "..", "prbs"))
sys.path.insert(0, os.path.join(here, "..", "cdl"))
import cdl_bench  # noqa: E402
import cellkit  # noqa: E402
from macro_spice import reference, budget, BITS, OP_LINES, OP_NOTE, add_op_args, fom9, power_text  # noqa: E402
from macro_spice import read_vces, judge_vce  # noqa: E402  (the Vce judge, shared with the schematic run)



def read_pex(path, top):
    """(ports, body lines, other lines) of the kpex .SUBCKT top, continuation lines joined; other: every other
    .SUBCKT of the file, passed through (a hierarchical netlist; the flat one has none)."""
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    ports, body, other, inside, sub = None, [], [], False, False
    for ln in lines:
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].upper() == ".SUBCKT" and w[1].lower() == top.lower():
            ports, inside = w[2:], True
        elif w[0].upper() == ".SUBCKT":
            sub = True
            other.append(ln)
        elif w[0].upper() == ".ENDS" and inside:
            inside = False
        elif inside:
            body.append(ln)
        elif sub:
            other.append(ln)
            if w[0].upper() == ".ENDS":
                sub = False
    if ports is None:
        sys.exit(f"xrun: {path}: no .SUBCKT {top}")
    return ports, body, other


def rename_joined(ports, body, macro_nets, macro_ports):
    """A flattened layout keeps the cells' own pin texts: kpex names such a net after all its texts joined by '|'
    (s0 with its pins: 'A|AN|B|Q|s0'). The net's name is its macro net (the text label_nets.py placed); a net with no
    internal macro name but a port's text is that port (CK on 'A|CK|P'). Every name must come out once."""
    ren = {}
    for n in set(ports) | {t for ln in body for t in ln.split()[1:] if "|" in t}:
        if "|" not in n:
            continue
        parts = n.split("|")
        inner = [x for x in parts if x in macro_nets and x not in macro_ports]
        outer = [x for x in parts if x in macro_ports]
        pick = inner if inner else outer
        if len(pick) > 1:
            sys.exit(f"xrun: extracted net {n} carries the names of {len(pick)} macro nets {pick}: a short")
        ren[n] = pick[0] if pick else n.replace("|", "_")
    names = [ren.get(p, p) for p in ports]
    if len(set(names)) != len(names):
        dup = sorted({x for x in names if names.count(x) > 1})
        sys.exit(f"xrun: extracted nets {dup} each come out of more than one net of the layout (an open)")
    # kpex writes unnamed nets as \$N; ngspice's vector names do not take the backslash: call them i_N
    def fix(t):
        t = ren.get(t, t)
        return "i_" + t[2:] if t.startswith("\\$") else t
    body = [" ".join([ln.split()[0]] + [fix(t) for t in ln.split()[1:]]) for ln in body]
    return [fix(n) for n in names], body


def damage_tap(ports, body):
    """Move u_x0's A input (s3/sn3) to s4/sn4. The flat netlist has no instance names: the devices of one cell
    instance are the ones joined by the cell's own (unnamed, non-port) nets; u_x0 is the group whose device
    terminals touch s3, s6 and x0 (its inputs A, B and output Z). Capacitors are left as extracted."""
    portset = set(ports)
    parent = {}

    def find(x):
        while parent.setdefault(x, x) != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    devs = []
    for i, ln in enumerate(body):
        w = ln.split()
        if not w[0].upper().startswith(("X", "M", "Q", "R")):
            continue
        nodes, model = cellkit.device_nodes(w)
        devs.append((i, nodes))
        find(("dev", i))
        for n in nodes:
            if n not in portset and not n.lower().startswith("sub"):
                parent[find(("dev", i))] = find(("net", n))
    groups = {}
    for i, nodes in devs:
        groups.setdefault(find(("dev", i)), []).append((i, nodes))
    hits = [g for g in groups.values() if {"s3", "s6", "x0"} <= {n for _, nodes in g for n in nodes}]
    if len(hits) != 1:
        sys.exit(f"xrun: --damage-tap: {len(hits)} device groups touch s3, s6 and x0 (need exactly one: u_x0)")
    moved = 0
    new = list(body)
    for i, nodes in hits[0]:
        w = body[i].split()
        k = len(nodes) + 1
        ren = {"s3": "s4", "sn3": "sn4"}
        nw = [w[0]] + [ren.get(n, n) for n in w[1:k]] + w[k:]
        if nw != w:
            moved += 1
            new[i] = " ".join(nw)
    if moved == 0:
        sys.exit("xrun: --damage-tap: u_x0's group has no device on s3/sn3")
    return new, moved


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--pex", required=True)
    ap.add_argument("--q", type=int, default=4)
    ap.add_argument("--clock-ghz", type=float, required=True)
    ap.add_argument("--corner", default="typ", choices=sorted(cdl_bench.CORNERS))
    ap.add_argument("--clocks", type=int, default=34)
    ap.add_argument("--warmup", type=int, default=16)
    ap.add_argument("--cells", default="cells")
    ap.add_argument("--prbs", default="build/prbs")
    ap.add_argument("--budget", default="build/sizing/budget.csv")
    ap.add_argument("--spiceinit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                        "ihp-sg13g2/libs.tech/ngspice/.spiceinit"))
    ap.add_argument("--schematic", nargs="*", default=[],
                    help="cells of the macro CDL with no layout (reserved slots): simulated from their hand CDLs")
    ap.add_argument("--damage-tap", action="store_true")
    ap.add_argument("--merge-parallel", action="store_true",
                    help="exact reduction: parallel nMOS fingers as one device with m, parallel capacitors summed")
    ap.add_argument("--probe", nargs="*", default=[], metavar="P:N",
                    help="diagnosis: differential pairs of macro nets (e.g. zf:zfn) saved to DIR/probe.dat; printed: the "
                         "clock cycles (after the first) in which P - N > 0")
    ap.add_argument("--bits", type=int, default=BITS, help="lane bits judged per lane after the warm-up (default %(default)s)")
    ap.add_argument("--method", default="kpex 2.5D CC, flat macro",
                    help="how the netlist was extracted (printed in the result line and JSON)")
    add_op_args(ap)  # the operating point as the schematic run finds it (prbs/macro_spice.py OP_LINES: optran)
    ap.add_argument("--reuse", action="store_true", help="judge the existing DIR/out.dat and ngspice.log again")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    lanes = a.q // 2
    SCHEMATIC = a.schematic
    NB = a.bits
    if a.warmup + NB // 2 + 1 > a.clocks:
        sys.exit(f"xrun: --clocks {a.clocks} too few for --warmup {a.warmup} + {NB} lane bits")
    top = f"rg_prbs7_q{a.q}_macro"
    macro_cdl = os.path.join(a.prbs, f"q{a.q}", top + ".cdl")
    proof = os.path.join(a.prbs, f"q{a.q}", "macro_proof.log")
    icarus_shift = {int(m.group(1)): int(m.group(2)) for m in
                    re.finditer(r"lane (\d+): the reference sequence shifted by (\d+) bits", open(proof).read())}
    if sorted(icarus_shift) != list(range(lanes)):
        sys.exit(f"xrun: {proof}: no lane shifts for all {lanes} lanes (run make prbs-macro-sim first)")
    mos, hbt, rlib, temp, fac = cdl_bench.CORNERS[a.corner]
    bud = budget(a.budget)
    vdd = bud["vdd"] * fac
    swing = bud["swing_mos"]
    x_level = cdl_bench.X_FRACTION * bud["swing_hbt"]
    ports, body, other = read_pex(a.pex, top)
    macro_nets, macro_ports = set(), set()
    for line in open(macro_cdl):
        w = line.split()
        if w and w[0].upper() == ".SUBCKT":
            macro_ports = set(w[2:])
        elif w and w[0].startswith("X"):
            macro_nets.update(w[1:-1])
    ports, body = rename_joined(ports, body, macro_nets | macro_ports, macro_ports)
    damage_note = ""
    if a.damage_tap:
        body, moved = damage_tap(ports, body)
        damage_note = f" DAMAGED (u_x0 A on s4/sn4: {moved} device lines)"
    merge_note = ""
    if a.merge_parallel:
        body, merge_note = cellkit.merge_parallel(body)
        print(f"xrun: {merge_note}")
        merge_note = f"; {merge_note}"
    # the schematic cells' instances from the macro CDL; every net they use must be a port of the extracted macro
    sch = []
    for line in open(macro_cdl):
        w = line.split()
        if w and w[0].startswith("X") and w[-1] in SCHEMATIC:
            sch.append((w[0], w[1:-1], w[-1]))
    need = sorted({n for _, nets, _ in sch for n in nets} - {"VDD", "VSS"})
    missing = [n for n in need if n not in ports]
    if missing:
        sys.exit(f"xrun: {a.pex}: nets {missing} of the schematic cells are not named in the extracted macro "
                 f"(bench/prbsx/label_nets.py names them)")
    lines = [f"* {top} EXTRACTED ({a.method}) at {a.corner}, clock {a.clock_ghz} GHz{damage_note}",
             f".lib cornerMOSlv.lib {mos}", f".lib cornerHBT.lib {hbt}", f".lib cornerRES.lib {rlib}", f".temp {temp}",
             f".subckt {top}_x {' '.join(ports)}"] + body + [f".ends {top}_x"] + other
    cell_pins, hbts = {}, []
    for c in SCHEMATIC:
        pins, devs = cdl_bench.read_cdl(os.path.join(a.cells, c, c + ".cdl"), c)
        cell_pins[c] = pins
        lines.append(f".subckt {c} {' '.join(pins)}")
        for name, model, nodes, params in devs:
            dl, rec = cdl_bench.instance("", name, model, nodes, params, lambda n: n)
            lines += dl
            if rec:
                hbts.append((c, rec))
        lines.append(f".ends {c}")
    # top nodes: every extracted port by its own name (lower case in ngspice), VSS and any substrate port on 0;
    # the schematic cells on their own supply (vdds) so the two currents are told apart
    def top_node(n):
        return "0" if n == "VSS" or n.lower().startswith("sub") else n.lower()
    lines.append(f"xm {' '.join(top_node(p) for p in ports)} {top}_x")
    for inst, nets, cell in sch:
        lines.append(f"{inst.lower()} {' '.join('vdds' if n == 'VDD' else top_node(n) for n in nets)} {cell}")
    period = 1e-9 / a.clock_ghz
    edge = min(10e-12, period / 10)
    lines += [f"vsup vdd 0 {vdd:.4f}", f"vsups vdds 0 {vdd:.4f}", "rsups vdds 0 1e6",
              f"vck ck 0 pulse({vdd - swing:.4f} {vdd:.4f} {period - edge / 2:.4e} {edge:.3e} {edge:.3e} "
              f"{period / 2 - edge:.4e} {period:.4e})",
              f"vckn ckn 0 pulse({vdd:.4f} {vdd - swing:.4f} {period - edge / 2:.4e} {edge:.3e} {edge:.3e} "
              f"{period / 2 - edge:.4e} {period:.4e})"]
    # Vce of every HBT: extracted ones inside xm (port nodes at the top), schematic ones inside their instance
    portset = set(ports)
    vce = []
    for ln in body:
        w = ln.split()
        nodes, model = cellkit.device_nodes(w)
        if model.lower() == "npn13g2":
            f = lambda n: top_node(n) if n in portset else f"xm.{n.lower()}"  # noqa: E731
            vce.append((f"xm.{w[0].lower()}", f(nodes[0]), f(nodes[2])))
    for inst, nets, cell in sch:
        pins = cell_pins[cell]
        for c, rec in hbts:
            if c != cell:
                continue
            g = lambda n: (("vdds" if nets[pins.index(n)] == "VDD" else top_node(nets[pins.index(n)]))  # noqa: E731
                           if n in pins else f"{inst.lower()}.{n.lower()}")
            vce.append((f"{inst.lower()}.{rec['name']}", g(rec["c"]), g(rec["e"])))
    hidden = sum(1 for ln in other if ln.split()[0].upper().startswith("X") and "npn13g2" in ln.lower())
    if hidden:
        sys.exit(f"xrun: {a.pex}: {hidden} HBTs inside sub-circuits of a hierarchical netlist: their Vce is not "
                 f"measured here (extract the flattened layout: label_nets.py --flatten)")
    vce_lines = []
    for name, cn, en in vce:
        vce_lines += [f"let vce = vecmax(v({cn}) - v({en}))".replace("v(0)", "0"), f"echo VCE {name.replace('$', '_')} $&vce"]
    vecs = [f"v(out{j})" for j in range(lanes)] + [f"v(outn{j})" for j in range(lanes)] + ["i(vsup)", "i(vsups)"]
    stop = (a.clocks + 1) * period
    lines += [".control", "set noaskquit", "set num_threads=1"] + OP_LINES[a.op] + [
              "option method=gear",
              f"tran {period / 200:.4e} {stop:.4e} 0 {period / 50:.4e}",
              f"wrdata out.dat {' '.join(vecs)}"]
    if a.probe:
        lines += [f"wrdata probe.dat {' '.join(f'v({x.lower()}) v({y.lower()})' for x, y in (p.split(':') for p in a.probe))}"]
    lines += vce_lines + [".endc", ".end"]
    d = os.path.abspath(a.out)
    os.makedirs(d, exist_ok=True)
    t0 = time.time()
    rc = 0 if a.reuse else cdl_bench.run_deck((d, "\n".join(lines) + "\n", a.spiceinit))
    sim_s = time.time() - t0
    if rc != 0 or not os.path.exists(os.path.join(d, "out.dat")):
        sys.exit(f"xrun: ngspice failed (rc {rc}), see {d}/ngspice.log")
    rows = cdl_bench.load_dat(os.path.join(d, "out.dat"))
    ts = [r[0] for r in rows]
    col = lambda k: [r[2 * k + 1] for r in rows]  # noqa: E731
    diff = [[p - n for p, n in zip(col(j), col(lanes + j))] for j in range(lanes)]
    # supply currents averaged over the judged window (after the warm-up)
    t_from = (1 + a.warmup) * period
    win = [i for i, t in enumerate(ts) if t >= t_from]
    i_x = -sum(col(2 * lanes)[i] for i in win) / len(win) * 1e3
    # the schematic cells' supply without its 1 Mohm keeper (rsups: vdd / 1e6 A, drawn with or without schematic cells)
    i_s = -sum(col(2 * lanes + 1)[i] for i in win) / len(win) * 1e3 - vdd / 1e6 * 1e3
    half = period / 2
    first_h = 2 * a.warmup

    def sample(j, phi):
        return [cellkit.interp(ts, diff[j], period + (h + phi) * half) for h in range(first_h, first_h + NB)]
    best = None
    for k in range(1, 20):
        phi = k / 20
        eye = min(min(abs(v) for v in sample(j, phi)) for j in range(lanes))
        if best is None or eye > best[1]:
            best = (phi, eye)
    phi, eye = best
    ref = reference(127)
    found, msgs = {}, []
    for j in range(lanes):
        bits = ["x" if abs(v) < x_level else 1 if v > 0 else 0 for v in sample(j, phi)]
        shifts = [s for s in range(127) if all(bits[b] == ref[(s + b) % 127] for b in range(NB))]
        found[j] = shifts
        msgs.append(f"lane {j}: bits {''.join(map(str, bits))} -> reference shifts {shifts if shifts else 'none'}")
    ok = all(len(found[j]) == 1 for j in range(lanes))
    if ok:
        for j in range(1, lanes):
            if (found[j][0] - found[0][0]) % 127 != (icarus_shift[j] - icarus_shift[0]) % 127:
                ok = False
                msgs.append(f"lane {j}: shift relative to lane 0 is {(found[j][0] - found[0][0]) % 127}, "
                            f"Icarus: {(icarus_shift[j] - icarus_shift[0]) % 127}")
    # beyond the judged 32 bits: how long each lane stays on its shift (every half period to the end of the run);
    # a slip (the generator's state jumping: a false start-up injection, a missed bit) shows here
    n_all = 2 * (a.clocks - a.warmup) - 1
    steady = {}
    for j in range(lanes):
        if len(found[j]) != 1:
            continue
        vals = [cellkit.interp(ts, diff[j], period + (h + phi) * half) for h in range(first_h, first_h + n_all)]
        bits = ["x" if abs(v) < x_level else 1 if v > 0 else 0 for v in vals]
        k = next((b for b in range(n_all) if bits[b] != ref[(found[j][0] + b) % 127]), n_all)
        steady[j] = (k, n_all)
        msgs.append(f"lane {j}: {k} of {n_all} lane bits after the warm-up on the sequence"
                    + ("" if k == n_all else f" (first wrong bit {k}: the state slipped)"))
    # the eye over every lane bit after the warm-up, at its own best phase: the judged window's smallest |differential|
    # depends on which bits of the sequence the window holds (two runs whose start-up lands on different shifts see
    # different patterns); over a full period (127 lane bits) every pattern of the sequence is in it
    eye_all = None
    if n_all > NB:
        for k in range(1, 20):
            ph = k / 20
            e = min(min(abs(cellkit.interp(ts, diff[j], period + (h + ph) * half)) for h in range(first_h, first_h + n_all))
                    for j in range(lanes))
            if eye_all is None or e > eye_all[1]:
                eye_all = (ph, e)
        msgs.append(f"every lane bit after the warm-up ({n_all} per lane"
                    + (", a full period" if n_all >= 127 else "") + f"): best phase {eye_all[0]:.2f}, smallest "
                    f"|differential| {eye_all[1] * 1e3:.0f} mV")
    if a.probe and os.path.exists(os.path.join(d, "probe.dat")):
        prow = cdl_bench.load_dat(os.path.join(d, "probe.dat"))
        pts = [r[0] for r in prow]
        for k, pr in enumerate(a.probe):
            pv = [r[4 * k + 1] - r[4 * k + 3] for r in prow]
            high = sorted({int(t / period) for t, v in zip(pts, pv) if v > 0 and t > period})
            runs, start = [], None
            for c in high:
                if start is None or c != prev + 1:
                    if start is not None:
                        runs.append((start, prev))
                    start = c
                prev = c
            if start is not None:
                runs.append((start, prev))
            msgs.append(f"probe {pr}: positive in clock cycles " + (", ".join(f"{x}" if x == y else f"{x}-{y}" for x, y in runs) or "none"))
    vces = read_vces(open(os.path.join(d, "ngspice.log")).read())
    if len(vces) != len(vce):
        ok = False
        msgs.append(f"Vce: {len(vces)} of {len(vce)} HBTs measured (see ngspice.log)")
    vmax, vce_fail = judge_vce(vces, bud["vce_limit"])
    if vce_fail:
        ok = False
        msgs.append(vce_fail)
    p_x, p_s = i_x * vdd, i_s * vdd
    verdict = "PASS" if ok else "FAIL"
    head = (f"PRBS-MACRO-XRUN {verdict} q={a.q} {a.corner} clock {a.clock_ghz:g} GHz (lane {2 * a.clock_ghz:g} Gb/s)"
            f"{damage_note} [{a.method}]: {NB} bits per lane after {a.warmup} clocks; phase {phi:.2f}, smallest |differential| "
            f"{eye * 1e3:.0f} mV; VDD {vdd:.3f} V: extracted part {i_x:.1f} mA ({p_x:.0f} mW), schematic "
            f"{'+'.join(SCHEMATIC) or 'none'} {i_s:.1f} mA ({p_s:.0f} mW), together {power_text(p_x + p_s, lanes, 2 * a.clock_ghz, ok)}; worst HBT Vce "
            f"{vmax[0]:.3f} V ({vmax[1]}, {len(vces)} HBTs); {a.clocks} clocks{merge_note}"
            f", {OP_NOTE[a.op]}, ngspice "
            + ("not run (--reuse)" if a.reuse else f"{sim_s:.0f} s"))
    text = head + "\n" + "\n".join(msgs) + "\n"
    open(os.path.join(d, "result.txt"), "w").write(text)
    json.dump({"verdict": verdict, "q": a.q, "corner": a.corner, "clock_ghz": a.clock_ghz,
               "lane_gbps": 2 * a.clock_ghz, "method": a.method, "bits": NB, "warmup": a.warmup, "clocks": a.clocks,
               "ngspice_s": None if a.reuse else round(sim_s, 1), "merged": merge_note[2:], "optran": a.op == "optran", "schematic_cells": SCHEMATIC, "damaged": a.damage_tap, "phase": phi, "eye_mv": round(eye * 1e3, 1),
               "vdd": round(vdd, 4), "i_extracted_ma": round(i_x, 2), "i_schematic_ma": round(i_s, 2),
               "power_mw": round(p_x + p_s, 1), "power_per_lane_mw": round((p_x + p_s) / lanes, 1),
               "fom9_pj_per_bit": round(fom9(p_x + p_s, 2 * a.clock_ghz), 3) if ok else None,
               "vce_max": round(vmax[0], 4), "vce_max_at": vmax[1], "hbts": len(vces),
               "shifts": {str(j): found[j] for j in range(lanes)},
               "steady_bits": {str(j): list(v) for j, v in steady.items()},
               "eye_all_mv": round(eye_all[1] * 1e3, 1) if eye_all else None,
               "eye_all_phase": eye_all[0] if eye_all else None},
              open(os.path.join(d, "result.json"), "w"), indent=1)
    print(text, end="")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
