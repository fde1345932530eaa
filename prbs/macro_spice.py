#!/usr/bin/env python3
"""Schematic transient of a PRBS macro from the cells' hand CDLs (no layout parasitics): ngspice with the kit's
models, an ideal differential clock at the macro's CK/CKN, the lane outputs (rg_bufo50_1 into rg_term50_1) sampled
in every half clock period.

    macro_spice.py --q 4 --clock-ghz 5 --corner typ --out DIR [--clocks 40] [--cells cells] [--prbs build/prbs]

The circuit starts from ngspice's operating point (no INIT: the start-up circuit must bring it to the sequence), found
by ngspice's transient op alone (OP_LINES below, shared with bench/prbsx/xrun.py; `--default-op` for ngspice's own
sequence, which ends in NaN on the macro with the one-AND start-up detector).
Pass: after --warmup clocks, every lane's next 32 bits (a sample within 25 % of the 0.3 V lane swing of 0 is no bit:
bench/cdl's X_FRACTION) equal the reference sequence (x^7+x^6+1, all-ones seed, the
LFSR of prbs/ref_lfsr.v) at some shift, and the lanes' shifts differ as the Icarus proof found (lane j - lane 0 in
build/prbs/q<q>/macro_proof.log), so the lanes interleave into the serial sequence; and every HBT's Vce stays below
the rating (vce_limit in build/sizing/budget.csv). Also reported: the sampling
phase used (the one with the widest eye), the smallest |differential| at it, the supply current and the largest
HBT Vce, the power (supply current averaged after the warm-up x VDD), per lane and the FOM of the paper's eq. (9)
(fom9() below, on a PASS only). Writes DIR/result.txt ("PRBS-MACRO-SPICE PASS/FAIL ...") and exits 1 on FAIL.
"""
import argparse, csv, os, re, subprocess, sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench", "cdl"))
import cdl_bench  # noqa: E402  (read_cdl, instance, CORNERS, run_deck, load_dat)
import cellkit  # noqa: E402  (bench/common, on the path through cdl_bench: interp)

CELLS = ["rg_dff_1", "rg_xor2_1", "rg_and2_1", "rg_mux2_1", "rg_bufclk_1", "rg_bufo50_1", "rg_term50_1", "rg_bias_1"]
BITS = 32

# The DC operating point of every macro deck (this schematic run and bench/prbsx/xrun.py's extracted runs): ngspice's
# transient op alone (`optran 0 0 0 10p 10n 0`: no first iteration, no gmin or source stepping, a 10 ns
# pseudo-transient at 10 ps steps with the sources at their t = 0 values); the transient then starts from that point.
# ngspice 45's default sequence (first iteration, gmin stepping, source stepping, then its transient op at 100 ns
# steps) ends in NaN on the macro with the one-AND start-up detector ("Transient op failed, timestep too small"),
# schematic and extracted alike (docs/prbs-macro-run.md, "Operating point").
OP_LINES = {"optran": ["optran 0 0 0 10p 10n 0"], "default": []}
OP_NOTE = {"optran": "operating point by transient op (optran)", "default": "operating point by ngspice's default op"}


def add_op_args(ap):
    """--default-op (ngspice's own op sequence) beside the shared default, optran; --optran is accepted (the
    default, named)."""
    ap.add_argument("--optran", dest="op", action="store_const", const="optran", default="optran",
                    help="operating point by ngspice's transient op alone (OP_LINES; the default)")
    ap.add_argument("--default-op", dest="op", action="store_const", const="default",
                    help="operating point by ngspice's default sequence instead (fails on the one-AND detector macro)")


# FOM of the paper's eq. (9) (Laskin and Voinigescu, JSSC 2006; ../shared/reference):
#   FOM = Power / (log2(Length) x bitrate), with log2 = 7 for the 2^7 - 1 sequence as the paper's Table VI uses it
#   (243 mW / (7 x 23 Gb/s) = 1.51 pJ/bit): Power the whole generator's (the paper's 243 mW: core, clock tree, one
#   2:1 MUX, one output buffer), bitrate that of one output, here one lane (2 x the clock).
FOM_LOG2_LENGTH = 7


def fom9(power_mw, lane_gbps):
    """pJ/bit (mW / (Gb/s) = pJ)."""
    return power_mw / (FOM_LOG2_LENGTH * lane_gbps)


def power_text(power_mw, lanes, lane_gbps, ok):
    """The power figures of a result line: per lane, and FOM (9) when the run passed (a FOM at a rate the macro does
    not hold is no figure)."""
    t = f"{power_mw:.0f} mW, per lane {power_mw / lanes:.0f} mW; "
    if ok:
        return t + (f"FOM (9) {power_mw:.1f} mW / ({FOM_LOG2_LENGTH} x {lane_gbps:g} Gb/s) = "
                    f"{fom9(power_mw, lane_gbps):.2f} pJ/bit")
    return t + "FOM (9) not stated (the run failed)"


def reference(n):
    r = [1] * 8  # r[1..7], all ones
    out = []
    for _ in range(n):
        out.append(r[7])
        r = [0, r[6] ^ r[7]] + r[1:7]
    return out


def budget(path):
    return {row["name"]: float(row["value"]) for row in csv.DictReader(open(path))}


# The Vce judge of every macro run (this schematic run and bench/prbsx/xrun.py's extracted runs), in one place; held
# on unequal inputs in both orders, one just past the rating, by `make extremes-check` (bench/char/extremes.py).
def read_vces(log_text):
    """[(Vce, HBT)] of the deck's `echo VCE <hbt> <largest Vce over the transient>` lines, in the log's order."""
    return [(float(m.group(2)), m.group(1)) for m in re.finditer(r"^VCE (\S+) ([-+0-9.eE]+)", log_text, re.M)]


def worst_vce(vces):
    """(Vce, HBT) of the HBT with the LARGEST Vce of [(Vce, HBT)] (the one nearest the rating); (nan, '-') if none."""
    return max(vces) if vces else (float("nan"), "-")


def judge_vce(vces, vce_limit):
    """(worst (Vce, HBT), failure message or None): the worst HBT fails at or above vce_limit (budget.csv)."""
    worst = worst_vce(vces)
    if vces and worst[0] >= vce_limit:
        return worst, f"Vce: {worst[1]} reaches {worst[0]:.3f} V, not below the {vce_limit:.2f} V rating"
    return worst, None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--q", type=int, required=True)
    ap.add_argument("--clock-ghz", type=float, required=True)
    ap.add_argument("--corner", default="typ", choices=sorted(cdl_bench.CORNERS))
    ap.add_argument("--clocks", type=int, default=40)
    ap.add_argument("--warmup", type=int, default=16)
    ap.add_argument("--cells", default="cells")
    ap.add_argument("--prbs", default="build/prbs")
    ap.add_argument("--budget", default="build/sizing/budget.csv")
    ap.add_argument("--spiceinit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                        "ihp-sg13g2/libs.tech/ngspice/.spiceinit"))
    ap.add_argument("--macro-cdl", help="the macro's CDL (default build/prbs/q<q>/rg_prbs7_q<q>_macro.cdl); a damaged copy must fail")
    ap.add_argument("--reuse", action="store_true", help="judge the existing DIR/out.dat and DIR/ngspice.log again")
    add_op_args(ap)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    lanes = a.q // 2
    if a.warmup + BITS // 2 + 1 > a.clocks:
        sys.exit(f"macro_spice: --clocks {a.clocks} too few for --warmup {a.warmup} + {BITS} lane bits")
    top = f"rg_prbs7_q{a.q}_macro"
    macro_cdl = a.macro_cdl or os.path.join(a.prbs, f"q{a.q}", top + ".cdl")
    proof = os.path.join(a.prbs, f"q{a.q}", "macro_proof.log")
    icarus_shift = {}
    for m in re.finditer(r"lane (\d+): the reference sequence shifted by (\d+) bits", open(proof).read()):
        icarus_shift[int(m.group(1))] = int(m.group(2))
    if sorted(icarus_shift) != list(range(lanes)):
        sys.exit(f"macro_spice: {proof}: no lane shifts for all {lanes} lanes (run make prbs-macro-sim first)")
    mos, hbt, rlib, temp, fac = cdl_bench.CORNERS[a.corner]
    vdd = budget(a.budget)["vdd"] * fac
    swing = budget(a.budget)["swing_mos"]
    # A sample closer to 0 than this is no bit (bench/cdl's rule: X_FRACTION of the stated swing; the lanes' swing is
    # rg_bufo50_1's, the HBT swing of budget.csv).
    x_level = cdl_bench.X_FRACTION * budget(a.budget)["swing_hbt"]
    lines = [f"* {top} schematic transient at {a.corner}, clock {a.clock_ghz} GHz",
             f".lib cornerMOSlv.lib {mos}", f".lib cornerHBT.lib {hbt}", f".lib cornerRES.lib {rlib}", f".temp {temp}"]
    hbts = []  # (cell, record with local c/e node names)
    cell_pins = {}
    for c in CELLS:
        pins, devs = cdl_bench.read_cdl(os.path.join(a.cells, c, c + ".cdl"), c)
        cell_pins[c] = pins
        lines.append(f".subckt {c} {' '.join(pins)}")
        for name, model, nodes, params in devs:
            dl, rec = cdl_bench.instance("", name, model, nodes, params, lambda n: n)
            lines += dl
            if rec:
                hbts.append((c, rec))
        lines.append(f".ends {c}")
    macro_ports, instances = [], []
    for line in open(macro_cdl):
        if line.strip() and not line.startswith("*"):
            lines.append(line.rstrip("\n"))
            w = line.split()
            if w[0].upper() == ".SUBCKT":
                macro_ports = w[2:]
            elif w[0].startswith("X"):
                instances.append((w[0], w[1:-1], w[-1]))
    period = 1e-9 / a.clock_ghz
    edge = min(10e-12, period / 10)
    ports = ["ck", "ckn"] + [x for j in range(lanes) for x in (f"out{j}", f"outn{j}")] + ["vdd", "0"]
    lines += [f"vsup vdd 0 {vdd:.4f}", f"xm {' '.join(ports)} {top}",
              # CK rises at t = period (the first edge after the operating point), then every period
              f"vck ck 0 pulse({vdd - swing:.4f} {vdd:.4f} {period - edge / 2:.4e} {edge:.3e} {edge:.3e} "
              f"{period / 2 - edge:.4e} {period:.4e})",
              f"vckn ckn 0 pulse({vdd:.4f} {vdd - swing:.4f} {period - edge / 2:.4e} {edge:.3e} {edge:.3e} "
              f"{period / 2 - edge:.4e} {period:.4e})"]
    stop = (a.clocks + 1) * period
    # Vce of every HBT of the macro: each local node named as ngspice flattens it (a cell port -> the macro net ->
    # the top net for a macro port).
    top_of = dict(zip(macro_ports, ports))

    def flat(inst, nets, cell, node):
        pins = cell_pins[cell]
        if node in pins:
            net = nets[pins.index(node)]
            return top_of[net] if net in top_of else f"xm.{net}"
        return f"xm.{inst}.{node}"
    vce_lines = []
    for inst, nets, cell in instances:
        for c, rec in hbts:
            if c != cell:
                continue
            cn, en = flat(inst, nets, cell, rec["c"]), flat(inst, nets, cell, rec["e"])
            vce_lines += [f"let vce = vecmax(v({cn}) - v({en}))".replace("v(0)", "0"),
                          f"echo VCE {inst.lower()}.{rec['name']} $&vce"]
    vecs = [f"v(out{j})" for j in range(lanes)] + [f"v(outn{j})" for j in range(lanes)] + ["i(vsup)"]
    lines += [".control", "set noaskquit", "set num_threads=1"] + OP_LINES[a.op] + ["option method=gear",
              f"tran {period / 200:.4e} {stop:.4e} 0 {period / 50:.4e}",
              f"wrdata out.dat {' '.join(vecs)}"] + vce_lines + [".endc", ".end"]
    d = os.path.abspath(a.out)
    rc = 0 if a.reuse else cdl_bench.run_deck((d, "\n".join(lines) + "\n", a.spiceinit))
    if rc != 0 or not os.path.exists(os.path.join(d, "out.dat")):
        sys.exit(f"macro_spice: ngspice failed (rc {rc}), see {d}/ngspice.log")
    rows = cdl_bench.load_dat(os.path.join(d, "out.dat"))
    ts = [r[0] for r in rows]
    col = lambda k: [r[2 * k + 1] for r in rows]  # noqa: E731  (wrdata: t v t v ...)
    diff = [[p - n for p, n in zip(col(j), col(lanes + j))] for j in range(lanes)]
    # supply current averaged after the warm-up (the judged window), as bench/prbsx/xrun.py does
    win = [i for i, t in enumerate(ts) if t >= (1 + a.warmup) * period]
    supply_ma = -sum(col(2 * lanes)[i] for i in win) / len(win) * 1e3
    half = period / 2
    # Half period h (h = 0 .. 2*clocks-1) starts at period + h*half (just after a clock edge). Sample at phase phi.
    first_h = 2 * a.warmup

    def sample(j, phi):
        return [cellkit.interp(ts, diff[j], period + (h + phi) * half) for h in range(first_h, first_h + BITS)]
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
        shifts = [s for s in range(127) if all(bits[b] == ref[(s + b) % 127] for b in range(BITS))]
        found[j] = shifts
        msgs.append(f"lane {j}: bits {''.join(map(str, bits))} -> reference shifts {shifts if shifts else 'none'}")
    ok = all(len(found[j]) == 1 for j in range(lanes))
    if ok:
        for j in range(1, lanes):
            if (found[j][0] - found[0][0]) % 127 != (icarus_shift[j] - icarus_shift[0]) % 127:
                ok = False
                msgs.append(f"lane {j}: shift relative to lane 0 is {(found[j][0] - found[0][0]) % 127}, "
                            f"Icarus: {(icarus_shift[j] - icarus_shift[0]) % 127}")
    vces = read_vces(open(os.path.join(d, "ngspice.log")).read())
    if len(vces) != sum(1 for inst, nets, cell in instances for c, rec in hbts if c == cell):
        ok = False
        msgs.append(f"Vce: {len(vces)} HBTs measured, not every HBT of the macro (see ngspice.log)")
    # the kit's rating as rulegrid size prints it (src/tech/ratings.hpp)
    vmax, vce_fail = judge_vce(vces, budget(a.budget)["vce_limit"])
    if vce_fail:
        ok = False
        msgs.append(vce_fail)
    verdict = "PASS" if ok else "FAIL"
    head = (f"PRBS-MACRO-SPICE {verdict} q={a.q} {a.corner} clock {a.clock_ghz} GHz (lane {2 * a.clock_ghz:g} Gb/s): "
            f"{BITS} bits per lane after {a.warmup} clocks; sampling phase {phi:.2f} of a half period, smallest "
            f"|differential| {eye * 1e3:.0f} mV; supply {supply_ma:.1f} mA at VDD {vdd:.3f} V "
            f"({power_text(supply_ma * vdd, lanes, 2 * a.clock_ghz, ok)}); worst HBT Vce {vmax[0]:.3f} V "
            f"({vmax[1]}, {len(vces)} HBTs); {a.clocks} clocks, {OP_NOTE[a.op]}")
    text = head + "\n" + "\n".join(msgs) + "\n"
    open(os.path.join(d, "result.txt"), "w").write(text)
    print(text, end="")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
