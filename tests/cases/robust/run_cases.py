#!/usr/bin/env python3
"""Bad input never crashes, never passes silently, never leaves a mixed output set (issue 14).

usage: run_cases.py --tool build/tool/rulegrid --work build/robust [--sanitizer] [--self-test] [--probe]

Every tests/cases/robust/*.sym is one case; its header comments say what must happen:
  # expect: ok                      the cell is generated (exit 0, all four outputs written)
  # expect: <text>                  exit 1 (an error, not a crash), the first line of stderr is
                                    'rulegrid <command>: error: <file>:<line>: ...' and contains <text>
  # where: sym:<line> | footprints:<line> | out:<name> | input   the file (and line) the error must name:
                                    the case itself, the footprint file, an output file, a missing input
  # command: cell | pcells          (default cell)
  # sym: <file>                     run the tool on this file instead of the case (relative to this folder)
  # footprints: <file>              relative to this folder (default tests/fixtures/robust/footprints.txt)
  # damage: <footprint key> <layer>/<datatype>   use a copy of the footprints without that layer in that footprint
  # out: lef-is-folder | missing | file   the output folder holds a folder named <cell>.lef / does not
                                    exist / is a file
  # generate: <generator> <count>   the case's body is generated (build/robust/<case>.sym), see GENERATORS
  # within: <seconds>               wall time limit (not checked under --sanitizer)
For every failing case the output folder holds a previous output set first; after the run it must be
byte-identical, with no temporary left beside it. Cases in probe/*.req (with --probe) run
scripts/probe_pcells.py on a request file: it must exit 1, name '<file>:<line>:' and leave the output alone;
--probe also checks that tests/fixtures/robust/footprints.txt equals a fresh probe of fixture.pcells.
--sanitizer: the tool is an -fsanitize=address,undefined build; any sanitizer report fails the case.
--self-test: damaged copies of the checks (a wrong expectation, a good cell expected to fail, a changed
previous output) must each be caught.
"""
import argparse
import glob
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", "..", ".."))
FIXTURE = os.path.join("tests", "fixtures", "robust", "footprints.txt")
OUTPUTS = (".routed.gds", ".placement", ".access", ".lef", ".current")
SANITIZER_MARKS = ("runtime error:", "AddressSanitizer", "LeakSanitizer", "UndefinedBehaviorSanitizer")


def header(path):
    keys = {}
    with open(path, "rb") as f:
        for raw in f:
            line = raw.decode("utf-8", "replace").strip()
            m = re.match(r"#\s*(expect|where|command|footprints|damage|out|generate|within|sym):\s*(.*)$", line)
            if m:
                keys[m.group(1)] = m.group(2).strip()
    return keys


def generate_many(path, count, kind):
    """count rppd devices in one 2048-site cell, each with its two net stubs. 'overlap': the devices
    fill 2,040 free places and then start over, so all of them are placed and device R2040 (line 6125)
    is the first to overlap an earlier one (R0). 'bad-net-last': the same cell whose last line names an
    unknown net (the reader must get through every device first). Returns the number of lines."""
    lines = ["cell rg_case_many", "width 2048", "pin VDD power", "internal N"]
    places = [(c, r) for r in (5, 14, 23, 32) for c in range(4, 2044, 4)]
    for i in range(count):
        c, r = places[i % len(places)]
        lines.append(f"device R{i} rppd w=1u l=1u at {c} {r}")
        lines.append(f"net R{i}.A N")
        lines.append(f"net R{i}.B VDD")
    if kind == "bad-net-last":
        lines.append(f"net R{count - 1}.A NOWHERE")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return len(lines)


def damage_footprints(src, dst, key, layer):
    """A copy of the footprint file without `layer` ('8/0') shapes in footprint `key`."""
    ln, dt = layer.split("/")
    inside = False
    removed = 0
    with open(src) as f, open(dst, "w") as out:
        for line in f:
            w = line.split()
            if w[:1] == ["footprint"]:
                inside = w[1:2] == [key]
            if inside and w[:3] == ["shape", ln, dt]:
                removed += 1
                continue
            out.write(line)
    if removed == 0:
        raise SystemExit(f"run_cases: damage {key} {layer}: no such shape in {src}")


def previous_set(out_dir, cell):
    os.makedirs(out_dir, exist_ok=True)
    files = {}
    for ext in OUTPUTS:
        p = os.path.join(out_dir, cell + ext)
        if os.path.isdir(p):
            continue
        data = f"previous {cell}{ext}\n".encode()
        with open(p, "wb") as f:
            f.write(data)
        files[p] = data
    return files


def check_untouched(out_dir, files):
    problems = []
    for p, data in files.items():
        if not os.path.isfile(p):
            problems.append(f"{p} was removed")
        elif open(p, "rb").read() != data:
            problems.append(f"{p} was replaced (a mixed or new output set)")
    for p in sorted(os.listdir(out_dir)):
        full = os.path.join(out_dir, p)
        if full not in files and not os.path.isdir(full):
            problems.append(f"{full} was left behind")
    return problems


def run_case(args, case, override=None):
    """Runs one case; returns a list of problems (empty: passed)."""
    name = os.path.splitext(os.path.basename(case))[0]
    keys = header(case)
    keys.update(override or {})
    work = os.path.join(args.work, name)
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    sym = case
    if "sym" in keys:
        sym = os.path.relpath(os.path.join(HERE, keys["sym"]), ROOT)
    if "generate" in keys:
        kind, count = keys["generate"].split()
        sym = os.path.join(work, name + ".sym")
        last_line = generate_many(sym, int(count), kind)
        keys["where"] = keys["where"].replace("LAST", str(last_line))
    footprints = os.path.join(HERE, keys["footprints"]) if "footprints" in keys else FIXTURE
    if "damage" in keys:
        key, layer = keys["damage"].split()
        damaged = os.path.join(work, "footprints.txt")
        damage_footprints(footprints, damaged, key, layer)
        footprints = damaged
    cell = "rg_case"
    with open(sym if os.path.exists(sym) else case, "rb") as f:
        for raw in f:
            w = raw.decode("utf-8", "replace").split()
            if len(w) == 2 and w[0] == "cell" and re.fullmatch(r"[A-Za-z_]\w{0,127}", w[1]):
                cell = w[1]
                break
    out_dir = os.path.join(work, "out")
    files = {}
    if keys.get("out") == "missing":
        out_dir = os.path.join(work, "no-such-folder")
    elif keys.get("out") == "file":
        out_dir = os.path.join(work, "a-file")
        with open(out_dir, "w") as f:
            f.write("not a folder\n")
    else:
        os.makedirs(out_dir)
        if keys.get("out") == "lef-is-folder":
            os.makedirs(os.path.join(out_dir, cell + ".lef"))
        if keys["expect"] != "ok":
            files = previous_set(out_dir, cell)
    command = keys.get("command", "cell")
    if command == "pcells":
        argv = [args.tool, "pcells", sym, os.path.join(out_dir, cell + ".pcells")]
    else:
        argv = [args.tool, "cell", sym, "--footprints", footprints, "--out", out_dir]
    start = time.monotonic()
    result = subprocess.run(argv, capture_output=True, text=True, errors="replace")
    seconds = time.monotonic() - start
    err = result.stderr
    problems = []
    for mark in SANITIZER_MARKS:
        if mark in err:
            problems.append(f"sanitizer report ({mark}):\n" + "\n".join(err.splitlines()[:30]))
            break
    if "within" in keys and not args.sanitizer and seconds > float(keys["within"]):
        problems.append(f"took {seconds:.2f} s, more than {keys['within']} s")
    if keys["expect"] == "ok":
        if result.returncode != 0:
            problems.append(f"expected success, got exit {result.returncode}: {err.strip()[:300]}")
        for ext in OUTPUTS:
            if command == "cell" and not os.path.isfile(os.path.join(out_dir, cell + ext)):
                problems.append(f"expected output {cell}{ext} was not written")
        return problems, seconds
    if result.returncode != 1:
        what = "exit 0: bad input passed silently" if result.returncode == 0 else f"exit {result.returncode} (a crash, not an error)"
        problems.append(f"{what}; stderr: {err.strip()[:300]}")
    first = err.splitlines()[0] if err else ""
    kind, _, where = keys["where"].partition(":")
    target = {"sym": sym, "footprints": footprints, "out": os.path.join(out_dir, where) if where else out_dir, "input": where}[kind]
    if kind in ("sym", "footprints"):
        prefix = f"rulegrid {command}: error: {target}:{where}: "
        if not first.startswith(prefix):
            problems.append(f"expected the message to start with '{prefix}', got: {first}")
    elif target not in first:
        problems.append(f"expected the message to name {target}, got: {first}")
    if keys["expect"] not in first:
        problems.append(f"expected the message to contain '{keys['expect']}', got: {first}")
    if files or os.path.isdir(out_dir):
        problems += check_untouched(out_dir, files)
    return problems, seconds


def run_probe_case(args, req):
    keys = header(req)
    name = "probe_" + os.path.splitext(os.path.basename(req))[0]
    work = os.path.join(args.work, name)
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(os.path.join(work, "tmp"))
    out = os.path.join(work, "out.footprints")
    with open(out, "w") as f:
        f.write("previous\n")
    env = dict(os.environ, TMPDIR=os.path.join(work, "tmp"),
               KLAYOUT_PATH=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout"))
    result = subprocess.run(["klayout", "-zz", "-rd", f"requests={req}", "-rd", f"out={out}", "-r",
                             os.path.join(ROOT, "scripts", "probe_pcells.py")], capture_output=True, text=True, env=env)
    lines = [l for l in result.stderr.splitlines() if l.startswith(req + ":")]
    problems = []
    if result.returncode != 1:
        problems.append(f"probe exit {result.returncode}, expected 1")
    prefix = f"{req}:{keys['where'].partition(':')[2]}: "
    if not lines or not lines[0].startswith(prefix) or keys["expect"] not in lines[0]:
        problems.append(f"expected '{prefix}...{keys['expect']}', got: {lines[:1] or result.stderr.strip()[-300:]}")
    if open(out).read() != "previous\n" or os.path.exists(out + ".tmp"):
        problems.append("the probe changed its output file")
    return problems


def check_fixture(args):
    """The committed fixture footprints equal a fresh probe of tests/cases/robust/fixture.pcells."""
    work = os.path.join(args.work, "fixture")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(os.path.join(work, "tmp"))
    out = os.path.join(work, "footprints.txt")
    env = dict(os.environ, TMPDIR=os.path.join(work, "tmp"),
               KLAYOUT_PATH=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout"))
    result = subprocess.run(["klayout", "-zz", "-rd", f"requests={os.path.join(HERE, 'fixture.pcells')}", "-rd", f"out={out}", "-r",
                             os.path.join(ROOT, "scripts", "probe_pcells.py")], capture_output=True, text=True, env=env)
    if result.returncode != 0 or not os.path.isfile(out):
        return [f"probe of fixture.pcells failed: {result.stderr.strip()[-300:]}"]
    strip = lambda text: [l for l in text.splitlines() if not l.startswith("#")]
    if strip(open(out).read()) != strip(open(FIXTURE).read()):
        return [f"{FIXTURE} differs from a fresh probe ({out}): the kit's PCells changed; refresh the fixture"]
    return []


def self_test(args, cases):
    """Damaged copies of the checks: each must be reported as a failure."""
    good = os.path.join(HERE, "good_mixed.sym")
    bad = os.path.join(HERE, "pin_row0.sym")
    damaged = [
        ("a good cell expected to fail", good, {"expect": "anything", "where": "sym:1"}),
        ("a wrong expected message", bad, {"expect": "a message the tool never prints"}),
        ("a wrong expected line", bad, {"where": "sym:999"}),
        ("a bad cell expected to pass", bad, {"expect": "ok"}),
    ]
    missed = 0
    for what, case, override in damaged:
        problems, _ = run_case(args, case, override)
        if not problems:
            print(f"run_cases self-test: {what} was not caught")
            missed += 1
    # A sanitizer report must fail a case even when the message is right: a stand-in tool that prints
    # the expected error after a UBSan line.
    fake = os.path.join(args.work, "fake_sanitized_tool.sh")
    os.makedirs(args.work, exist_ok=True)
    with open(fake, "w") as f:
        f.write("#!/bin/sh\necho 'src/x.cpp:1:1: runtime error: signed integer overflow' >&2\n"
                f"exec {args.tool} \"$@\"\n")
    os.chmod(fake, 0o755)
    fake_args = argparse.Namespace(**{**vars(args), "tool": fake})
    problems, _ = run_case(fake_args, bad)
    if not any("sanitizer report" in p for p in problems):
        print("run_cases self-test: a sanitizer report was not caught")
        missed += 1
    # A previous output set that changes must be noticed.
    work = os.path.join(args.work, "self_test_set")
    shutil.rmtree(work, ignore_errors=True)
    files = previous_set(work, "rg_x")
    with open(next(iter(files)), "ab") as f:
        f.write(b"x")
    if not check_untouched(work, files):
        print("run_cases self-test: a changed previous output was not caught")
        missed += 1
    open(os.path.join(work, "rg_x.lef.tmp.1"), "w").close()
    files = {p: open(p, "rb").read() for p in files}
    if not check_untouched(work, files):
        print("run_cases self-test: a temporary left behind was not caught")
        missed += 1
    return missed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tool", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--sanitizer", action="store_true")
    parser.add_argument("--self-test", action="store_true")
    parser.add_argument("--probe", action="store_true")
    args = parser.parse_args()
    args.tool = os.path.abspath(args.tool)
    args.work = os.path.abspath(args.work)
    os.chdir(ROOT)  # case paths in messages are relative to the repository
    cases = sorted(os.path.relpath(p, ROOT) for p in glob.glob(os.path.join(HERE, "*.sym")))
    failed = 0
    for case in cases:
        problems, seconds = run_case(args, case)
        status = "ok  " if not problems else "FAIL"
        print(f"{status} {case} ({seconds:.2f} s)")
        for p in problems:
            print("     " + p.replace("\n", "\n     "))
        failed += bool(problems)
    probes = sorted(os.path.relpath(p, ROOT) for p in glob.glob(os.path.join(HERE, "probe", "*.req"))) if args.probe else []
    if args.probe:
        problems = check_fixture(args)
        print(f"{'ok  ' if not problems else 'FAIL'} {FIXTURE} (equals a fresh probe)")
        for p in problems:
            print("     " + p)
        failed += bool(problems)
    for req in probes:
        problems = run_probe_case(args, req)
        print(f"{'ok  ' if not problems else 'FAIL'} {req}")
        for p in problems:
            print("     " + p)
        failed += bool(problems)
    if args.self_test:
        missed = self_test(args, cases)
        print(f"run_cases self-test: {7 - missed} of 7 damaged checks caught")
        failed += missed
    total = len(cases) + len(probes)
    print(f"run_cases: {total} cases, {failed} failure(s)" + (" (sanitizer build)" if args.sanitizer else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
