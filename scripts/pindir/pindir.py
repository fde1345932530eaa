#!/usr/bin/env python3
"""Pin directions: every view of every cell under cells/ must say the same thing about who drives each pin (issue 20,
docs/pin-directions.md).

  pindir.py check    --rulegrid TOOL [--root R] [--use PATH=REPLACEMENT ...]
  pindir.py selftest --rulegrid TOOL [--root R] --work DIR
  pindir.py case     --rulegrid TOOL [--root R] --work DIR --case CASEDIR [--case ...]

Views of cell c (each read where it exists; every direction is one of input, output, inout):
  .sym        cells/c/c.sym through `rulegrid pins` (the tool's own reading: signal kind, rails inout, a bias pin
              input unless `pin VB bias output`; the implicit VB track included)
  LEF         cells/c/c.lef, MACRO c: PIN x DIRECTION INPUT | OUTPUT | INOUT
  .desc       cells/c/c.desc (bench/common/cellkit.py): dir input/output (a pair's negative pin as its positive),
              power/ground inout, bias input or its `direction:`
  Verilog     cells/c/c.v, module c: input/output/inout declarations (non-ANSI or ANSI). The models leave out the
              supplies and the bias track (they carry no logic): a pin that another view gives as power, ground or
              bias may be missing here, every other pin may not
  CDL         cells/c/c.cdl, .SUBCKT c and its `*.PININFO name:I|O|B ...` comment lines (B = inout)
  Liberty     lib/rulegrid_{typ,slow,fast}.lib, cell (c): pin direction; pg_pin direction, or inout for a
              primary_power/primary_ground pg_pin without one

check: one line per cell that agrees, one FAIL line per pin on which two views differ or which one view lacks
(file:line of each statement), a bad file as file:line: what; exit 1 on any. --use reads REPLACEMENT wherever the
kit's PATH (relative to the root) would be read: a damaged copy or a case standing in place of a committed view.
selftest: damaged copies made at run time from the committed views (cells and pins chosen from what the files say,
none named here), each must make check fail naming its cell and pin. case: every LEF of CASEDIR stands in place of
the committed LEF of its MACRO; check must fail naming that cell and every pin whose DIRECTION the case changed.
"""
import argparse
import glob
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "bench", "common"))
import cellkit  # noqa: E402

CORNERS = ("typ", "slow", "fast")
VIEW_ORDER = [".sym", "LEF", ".desc", "Verilog", "CDL"] + [f"Liberty {c}" for c in CORNERS]
PININFO_CODES = {"I": "input", "O": "output", "B": "inout"}


class BadInput(Exception):
    """file:line: what is wrong (a view that cannot be read)."""


class Stmt:
    """One view's statement about one pin: direction (input/output/inout, or None: the view names the pin but
    gives no direction), role (supply/bias/signal, or None: the view does not say), where (file:line)."""
    def __init__(self, direction, role, where, word):
        self.direction, self.role, self.where, self.word = direction, role, where, word


class View:
    def __init__(self, name, where):
        self.name = name      # one of VIEW_ORDER
        self.where = where    # file:line of the cell in this view (its MACRO, .SUBCKT, module, cell group)
        self.pins = {}        # pin -> Stmt (insertion order: the view's own pin order)

    def add(self, pin, stmt):
        if pin in self.pins:
            raise BadInput(f"{stmt.where}: pin {pin} stated twice (first at {self.pins[pin].where})")
        self.pins[pin] = stmt


class Kit:
    def __init__(self, root, rulegrid, use=None):
        self.root = os.path.abspath(root)
        self.rulegrid = rulegrid
        self.use = {}
        for u in use or []:
            if "=" not in u:
                raise SystemExit(f"pindir: --use {u}: expected PATH=REPLACEMENT")
            a, b = u.split("=", 1)
            if not os.path.exists(b):
                raise SystemExit(f"pindir: --use {u}: {b} does not exist")
            self.use[os.path.normpath(a)] = b

    def path(self, rel):
        """The file read for the kit's rel path: its replacement (--use) or the kit's own, as the messages name it."""
        rel = os.path.normpath(rel)
        if rel in self.use:
            return self.use[rel]
        return rel if os.path.abspath(rel) == os.path.join(self.root, rel) else os.path.join(self.root, rel)

    def exists(self, rel):
        return os.path.exists(self.path(rel))

    def cells(self):
        out = []
        for d in sorted(glob.glob(os.path.join(self.root, "cells", "*", ""))):
            c = os.path.basename(os.path.dirname(d))
            if any(os.path.exists(os.path.join(d, c + ext)) for ext in (".sym", ".cdl", ".desc", ".lef")):
                out.append(c)
        return out


def read_text(path):
    try:
        with open(path, encoding="utf-8") as f:
            return f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise BadInput(f"{path}:0: cannot read: {e}")


# ---------------------------------------------------------------- .sym (through the tool)
def read_sym(kit, cell):
    path = kit.path(f"cells/{cell}/{cell}.sym")
    p = subprocess.run([kit.rulegrid, "pins", path], capture_output=True, text=True)
    if p.returncode != 0:
        msg = (p.stderr.strip().splitlines() or [f"rulegrid pins exit {p.returncode}"])[-1]
        msg = re.sub(r"^rulegrid pins: error: ", "", msg)
        raise BadInput(msg if msg.startswith(path) else f"{path}:0: {msg}")
    lines = p.stdout.splitlines()
    if not lines or lines[0].split()[:1] != ["cell"]:
        raise BadInput(f"{path}:0: rulegrid pins printed no 'cell' line")
    name = lines[0].split()[1]
    if name != cell:
        raise BadInput(f"{path}:0: the .sym describes cell {name}, not {cell}")
    v = View(".sym", f"{path}:1")
    for ln in lines[1:]:
        pin, kind, lefdir, line = ln.split()
        role = {"power": "supply", "ground": "supply", "bias": "bias"}.get(kind, "signal")
        v.add(pin, Stmt(lefdir.lower(), role, f"{path}:{line}", f"{kind} {lefdir}"))
    return v


# ---------------------------------------------------------------- LEF
LEF_DIRS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}


def lef_tokens(path):
    toks = []
    for n, raw in enumerate(read_text(path).splitlines(), 1):
        for t in raw.split("#", 1)[0].replace(";", " ; ").split():
            toks.append((t, n))
    return toks


def read_lef(kit, cell, path=None):
    path = path or kit.path(f"cells/{cell}/{cell}.lef")
    toks = lef_tokens(path)
    i = 0
    while i < len(toks) and not (toks[i][0] == "MACRO" and i + 1 < len(toks) and toks[i + 1][0] == cell):
        i += 1
    if i >= len(toks):
        raise BadInput(f"{path}:1: no MACRO {cell}")
    v = View("LEF", f"{path}:{toks[i][1]}")
    i += 2
    while i < len(toks):
        t, n = toks[i]
        if t == "END" and i + 1 < len(toks) and toks[i + 1][0] == cell:
            return v
        if t == "PIN" and i + 1 < len(toks):
            pin, pline = toks[i + 1]
            i += 2
            direction, word, dline, use, depth = None, "no DIRECTION", pline, None, 0
            while i < len(toks):
                t, n = toks[i]
                if t == "PORT":
                    depth += 1
                elif t == "END":
                    if depth > 0:
                        depth -= 1
                    elif i + 1 < len(toks) and toks[i + 1][0] == pin:
                        i += 1
                        break
                    else:
                        raise BadInput(f"{path}:{n}: PIN {pin} (line {pline}) ends with "
                                       f"'END {toks[i + 1][0] if i + 1 < len(toks) else ''}'")
                elif t == "DIRECTION" and depth == 0 and i + 1 < len(toks):
                    word, dline = toks[i + 1][0], toks[i + 1][1]
                    direction = LEF_DIRS.get(word)
                    if word == "OUTPUT" and i + 2 < len(toks) and toks[i + 2][0] == "TRISTATE":
                        direction = "output"
                    if direction is None:
                        raise BadInput(f"{path}:{dline}: PIN {pin}: DIRECTION {word} is not INPUT, OUTPUT or INOUT")
                    word = f"DIRECTION {word}"
                elif t == "USE" and depth == 0 and i + 1 < len(toks):
                    use = toks[i + 1][0]
                elif t in ("MACRO", "PIN") and depth == 0:
                    raise BadInput(f"{path}:{n}: PIN {pin} (line {pline}) has no END {pin}")
                i += 1
            else:
                raise BadInput(f"{path}:{pline}: PIN {pin} has no END {pin}")
            role = {"POWER": "supply", "GROUND": "supply", "ANALOG": "bias"}.get(use, "signal" if use else None)
            v.add(pin, Stmt(direction, role, f"{path}:{dline}", word))
        i += 1
    raise BadInput(f"{path}:{v.where.rsplit(':', 1)[1]}: MACRO {cell} has no END {cell}")


# ---------------------------------------------------------------- .desc
def read_desc(kit, cell):
    path = kit.path(f"cells/{cell}/{cell}.desc")
    try:
        d = cellkit.Desc(path, kinds=None)
    except cellkit.DescError as e:
        raise BadInput(str(e))
    if d.cell != cell:
        raise BadInput(f"{d.where('cell')}: the .desc describes cell {d.cell}, not {cell}")
    v = View(".desc", d.where("cell"))
    se = d.single_ended()
    for p, attrs in d.pins.items():
        names = [p] + ([se[p][1]] if p in se and se[p][0] == p else [])
        for q in names:
            role = {"power": "supply", "ground": "supply", "bias": "bias"}.get(attrs["dir"], "signal")
            word = f"dir: {attrs['dir']}" + (f", direction: {attrs['direction']}" if "direction" in attrs else "")
            v.add(q, Stmt(d.direction(q), role, d.where(p), word + (f" (pair of {p})" if q != p else "")))
    return v


# ---------------------------------------------------------------- Verilog
def strip_comments(text):
    """Comments replaced by spaces, newlines kept (positions keep their line numbers)."""
    def blank(m):
        return re.sub(r"[^\n]", " ", m.group(0))
    return re.sub(r"//[^\n]*|/\*.*?\*/", blank, text, flags=re.S)


def read_verilog(kit, cell):
    path = kit.path(f"cells/{cell}/{cell}.v")
    text = strip_comments(read_text(path))

    def line_of(pos):
        return text.count("\n", 0, pos) + 1
    m = re.search(r"\bmodule\s+" + re.escape(cell) + r"\b\s*(#\s*\((?:[^()]|\([^()]*\))*\)\s*)?\(", text)
    if not m:
        raise BadInput(f"{path}:1: no module {cell}")
    v = View("Verilog", f"{path}:{line_of(m.start())}")
    depth, k = 1, m.end()
    while k < len(text) and depth:
        depth += {"(": 1, ")": -1}.get(text[k], 0)
        k += 1
    if depth:
        raise BadInput(f"{path}:{line_of(m.start())}: module {cell}: port list not closed")
    header, hstart = text[m.end():k - 1], m.end()
    end = re.search(r"\bendmodule\b", text[k:])
    if not end:
        raise BadInput(f"{path}:{line_of(m.start())}: module {cell} has no endmodule")
    body, bstart = text[k:k + end.start()], k
    ident = r"[A-Za-z_][A-Za-z0-9_$]*"
    declared = {}   # pin -> (direction, pos)

    def declare(direction, names_text, base):
        for nm in re.finditer(ident, names_text):
            w = nm.group(0)
            if w in ("wire", "reg", "logic", "signed", "unsigned", "tri", "var"):
                continue
            if w in declared:
                raise BadInput(f"{path}:{line_of(base + nm.start())}: port {w} declared twice "
                               f"(first on line {line_of(declared[w][1])})")
            declared[w] = (direction, base + nm.start())
    ports = []
    if re.search(r"\b(input|output|inout)\b", header):      # ANSI: directions in the header
        cur = None
        for part in re.finditer(r"[^,]+", header):
            s = part.group(0)
            dm = re.match(r"\s*(input|output|inout)\b", s)
            if dm:
                cur = dm.group(1)
                s_off = part.start() + dm.end()
                s = s[dm.end():]
            else:
                s_off = part.start()
            s_clean = re.sub(r"\[[^\]]*\]", lambda x: " " * len(x.group(0)), s)
            names = [x for x in re.finditer(ident, s_clean) if x.group(0) not in ("wire", "reg", "logic", "signed")]
            if not names:
                continue
            nm = names[-1]
            ports.append((nm.group(0), hstart + s_off + nm.start()))
            if cur:
                declare(cur, nm.group(0), hstart + s_off + nm.start())
    else:
        for nm in re.finditer(ident, header):
            ports.append((nm.group(0), hstart + nm.start()))
    for dm in re.finditer(r"\b(input|output|inout)\b([^;]*);", body):
        names = re.sub(r"\[[^\]]*\]", lambda x: " " * len(x.group(0)), dm.group(2))
        declare(dm.group(1), names, bstart + dm.start(2))
    for p, pos in ports:
        if p in declared:
            dr, dpos = declared[p]
            v.add(p, Stmt(dr, None, f"{path}:{line_of(dpos)}", dr))
        else:
            v.add(p, Stmt(None, None, f"{path}:{line_of(pos)}", "no input/output/inout declaration"))
    for p, (dr, dpos) in declared.items():
        if p not in v.pins:
            raise BadInput(f"{path}:{line_of(dpos)}: {dr} {p} is not in the port list of module {cell}")
    return v


# ---------------------------------------------------------------- CDL
def read_cdl(kit, cell):
    path = kit.path(f"cells/{cell}/{cell}.cdl")
    lines = read_text(path).splitlines()
    ports, sline, info, inside = None, 0, {}, False
    logical = []    # (line number, text) with + continuations joined
    for n, raw in enumerate(lines, 1):
        if raw.startswith("+") and logical and not logical[-1][1].lstrip().startswith("*"):
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + raw[1:])
        else:
            logical.append((n, raw))
    for n, ln in logical:
        t = ln.split()
        if not t:
            continue
        if t[0].upper() == ".SUBCKT" and len(t) > 1 and t[1] == cell:
            if ports is not None:
                raise BadInput(f"{path}:{n}: second .SUBCKT {cell} (first on line {sline})")
            ports, sline, inside = [x for x in t[2:] if "=" not in x], n, True
            continue
        if t[0].upper() == ".ENDS":
            inside = False
            continue
        if t[0].upper().startswith("*.PININFO"):
            if not inside:
                raise BadInput(f"{path}:{n}: *.PININFO outside .SUBCKT {cell} (it goes under the .SUBCKT line)")
            words = t[1:] if t[0].upper() == "*.PININFO" else [t[0][len("*.PININFO"):]] + t[1:]
            for w in words:
                mm = re.fullmatch(r"([^:\s]+):([A-Za-z])", w)
                if not mm or mm.group(2).upper() not in PININFO_CODES:
                    raise BadInput(f"{path}:{n}: *.PININFO entry '{w}' is not <pin>:I, <pin>:O or <pin>:B")
                if mm.group(1) in info:
                    raise BadInput(f"{path}:{n}: *.PININFO names {mm.group(1)} twice (also line {info[mm.group(1)][1]})")
                info[mm.group(1)] = (PININFO_CODES[mm.group(2).upper()], n, w)
    if ports is None:
        raise BadInput(f"{path}:1: no .SUBCKT {cell}")
    v = View("CDL", f"{path}:{sline}")
    for p in ports:
        if p in info:
            dr, n, w = info[p]
            v.add(p, Stmt(dr, None, f"{path}:{n}", f"*.PININFO {w}"))
        else:
            v.add(p, Stmt(None, None, f"{path}:{sline}", "no *.PININFO entry"))
    for p, (dr, n, w) in info.items():
        if p not in ports:
            raise BadInput(f"{path}:{n}: *.PININFO names {p}, which is not a pin of .SUBCKT {cell} (line {sline})")
    return v


# ---------------------------------------------------------------- Liberty
LIB_TOK = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def read_liberty(path, name):
    """{cell: View named name} of one Liberty file (pins and pg_pins with their directions and lines)."""
    text = read_text(path).replace("\\\n", " \n")    # a continued line keeps its line count
    text = strip_comments(text)
    toks, line, last = [], 1, 0
    for m in LIB_TOK.finditer(text):
        line += text.count("\n", last, m.start())
        last = m.start()
        toks.append((m.group(0), line))
    # nesting: a stack of (group type, args, line); statements 'name : value ;' and 'name (args) ;'
    cells, stack, i = {}, [], 0
    cur_cell, cur_pin = None, None
    while i < len(toks):
        t, n = toks[i]
        if t == "}":
            if not stack:
                raise BadInput(f"{path}:{n}: '}}' closes no group")
            typ, args, gl = stack.pop()
            if typ in ("pin", "pg_pin") and cur_pin is not None and cur_pin[0] == typ:
                ptype, pnames, pl, attrs = cur_pin
                for pn in pnames:
                    if ptype == "pin":
                        d = attrs.get("direction")
                        dr = d[0] if d else None
                        role = "signal"
                    else:
                        pg = attrs.get("pg_type", (None, pl))[0]
                        d = attrs.get("direction")
                        dr = d[0] if d else ("inout" if pg in ("primary_power", "primary_ground", "backup_power",
                                                              "backup_ground") else None)
                        role = "bias" if pg in ("internal_power", "internal_ground") else "supply"
                    if dr is not None and dr not in ("input", "output", "inout"):
                        raise BadInput(f"{path}:{d[1]}: {ptype} ({pn}): direction '{dr}' is not input, output or inout")
                    word = (f"direction : {dr}" if d else
                            (f"pg_type : {attrs['pg_type'][0]} (no direction)" if "pg_type" in attrs else "no direction"))
                    cur_cell.add(pn, Stmt(dr, role, f"{path}:{d[1] if d else pl}", word))
                cur_pin = None
            elif typ == "cell":
                cur_cell = None
            i += 1
            continue
        if i + 1 < len(toks) and toks[i + 1][0] == ":":
            j = i + 2
            vals = []
            while j < len(toks) and toks[j][0] not in (";", "}"):
                vals.append(toks[j][0].strip('"'))
                j += 1
            if cur_pin is not None and len(stack) and stack[-1][0] == cur_pin[0]:
                cur_pin[3][t] = (" ".join(vals), n)
            i = j + 1 if j < len(toks) and toks[j][0] == ";" else j
            continue
        if i + 1 < len(toks) and toks[i + 1][0] == "(":
            j = i + 2
            args = []
            while j < len(toks) and toks[j][0] != ")":
                if toks[j][0] != ",":
                    args.append(toks[j][0].strip('"'))
                j += 1
            if j >= len(toks):
                raise BadInput(f"{path}:{n}: '{t} (' not closed")
            j += 1
            if j < len(toks) and toks[j][0] == "{":
                stack.append((t, args, n))
                if t == "cell" and len(stack) == 2:
                    if not args:
                        raise BadInput(f"{path}:{n}: cell group without a name")
                    if args[0] in cells:
                        raise BadInput(f"{path}:{n}: cell ({args[0]}) twice (first at {cells[args[0]].where})")
                    cur_cell = View(name, f"{path}:{n}")
                    cells[args[0]] = cur_cell
                elif t in ("pin", "pg_pin") and cur_cell is not None and len(stack) == 3:
                    cur_pin = (t, args, n, {})
                elif t in ("bus", "bundle") and cur_cell is not None and len(stack) == 3:
                    raise BadInput(f"{path}:{n}: {t} ({', '.join(args)}): buses and bundles are not read here")
                i = j + 1
            else:
                i = j + 1 if j < len(toks) and toks[j][0] == ";" else j
            continue
        if t == ";":
            i += 1
            continue
        raise BadInput(f"{path}:{n}: cannot read Liberty near '{t}'")
    if stack:
        raise BadInput(f"{path}:{stack[-1][2]}: group {stack[-1][0]} not closed")
    return cells


# ---------------------------------------------------------------- the comparison
def describe(views):
    return "/".join(views)


def compare(cell, views):
    """FAIL lines for the pins of one cell on which its views differ, or which a view lacks."""
    fails = []
    order = []      # the CDL's port order first (the hand reference), then each view's own
    byname = {v.name: v for v in views}
    for name in ["CDL", ".sym", "LEF", ".desc", "Verilog"] + [f"Liberty {c}" for c in CORNERS]:
        if name in byname:
            for p in byname[name].pins:
                if p not in order:
                    order.append(p)
    for p in order:
        stating = [v for v in views if p in v.pins]
        roles = {v.pins[p].role for v in stating} - {None}
        missing = []
        for v in views:
            if p in v.pins:
                continue
            if v.name == "Verilog" and roles & {"supply", "bias"}:
                continue      # the models leave out the supplies and the bias track (they carry no logic)
            missing.append(v)
        groups = {}
        for v in stating:
            groups.setdefault(v.pins[p].direction, []).append(v)
        if len(groups) <= 1 and not missing:
            continue
        # the odd one out first: the smallest group, ties in view order
        ranked = sorted(groups.items(), key=lambda kv: (len(kv[1]), VIEW_ORDER.index(kv[1][0].name)))
        parts = []
        for dr, vs in ranked:
            say = "says" if len(vs) == 1 else "say"
            what = dr if dr else "no direction"
            parts.append(f"{describe([v.name for v in vs])} {say} {what} (" +
                         ", ".join(f"{v.pins[p].where}: {v.pins[p].word}" for v in vs) + ")")
        # the statement that stands out: the smaller direction group, or the views lacking the pin when fewer
        # views lack it than state it
        if len(groups) > 1 or len(stating) <= len(missing):
            lead = ranked[0][1][0].pins[p].where
        else:
            lead = missing[0].where
        msg = f"{lead}: {cell} pin {p}: " + "; ".join(parts)
        if missing:
            msg += "; not a pin in " + ", ".join(f"{v.name} ({v.where})" for v in missing)
        fails.append(msg)
    return fails, order


def check(kit, out=print):
    """Returns the number of failures; prints one line per cell verdict and one per failure."""
    nfail = 0
    libs = {}
    for c in CORNERS:
        rel = f"lib/rulegrid_{c}.lib"
        if kit.exists(rel):
            try:
                libs[c] = read_liberty(kit.path(rel), f"Liberty {c}")
            except BadInput as e:
                out(f"pindir: FAIL {e}")
                nfail += 1
    cells = kit.cells()
    for c, lib in sorted(libs.items()):
        for cell in sorted(lib):
            if cell not in cells:
                out(f"pindir: FAIL {lib[cell].where}: Liberty cell {cell} has no cells/{cell}/ views")
                nfail += 1
    for cell in cells:
        views, bad = [], []
        readers = [(".sym", f"cells/{cell}/{cell}.sym", read_sym), ("LEF", f"cells/{cell}/{cell}.lef", read_lef),
                   (".desc", f"cells/{cell}/{cell}.desc", read_desc), ("Verilog", f"cells/{cell}/{cell}.v", read_verilog),
                   ("CDL", f"cells/{cell}/{cell}.cdl", read_cdl)]
        for name, rel, reader in readers:
            if not kit.exists(rel):
                if name == "CDL":
                    bad.append(f"cells/{cell}/: no hand CDL {rel} (every cell has one)")
                elif name == "LEF" and kit.exists(f"cells/{cell}/{cell}.sym"):
                    bad.append(f"cells/{cell}/: no committed LEF {rel} beside its .sym (make views-update)")
                continue
            try:
                views.append(reader(kit, cell))
            except BadInput as e:
                bad.append(str(e))
        in_libs = [c for c in CORNERS if c in libs and cell in libs[c]]
        if in_libs and len(in_libs) != len(libs):
            for c in libs:
                if c not in in_libs:
                    bad.append(f"{kit.path(f'lib/rulegrid_{c}.lib')}:1: no cell ({cell}), which " +
                               ", ".join(libs[k][cell].where for k in in_libs) + " hold")
        views += [libs[c][cell] for c in in_libs]
        for b in bad:
            out(f"pindir: FAIL {b}")
        nfail += len(bad)
        if len(views) < 2:
            if not bad:
                out(f"pindir: FAIL cells/{cell}/: fewer than two views state its pins")
                nfail += 1
            continue
        fails, pins = compare(cell, views)
        for f in fails:
            out(f"pindir: FAIL {f}")
        nfail += len(fails)
        if not fails and not bad:
            names = [v.name for v in views]
            lib_names = [n for n in names if n.startswith("Liberty")]
            shown = [n for n in names if not n.startswith("Liberty")] + \
                    (["Liberty " + "/".join(n.split()[1] for n in lib_names)] if lib_names else [])
            code = {v: k for k, v in PININFO_CODES.items()}    # I, O, B as the CDL's *.PININFO writes them
            agreed = {p: next(v.pins[p].direction for v in views if p in v.pins) for p in pins}
            dirs = " ".join(f"{p}:{code[agreed[p]]}" for p in pins)
            out(f"pindir: {cell}: {len(pins)} pins agree in {len(views)} views ({', '.join(shown)}): {dirs}")
    return nfail


# ---------------------------------------------------------------- damaged copies (selftest) and cases
def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def run_check(args, use):
    cmd = [sys.executable, os.path.abspath(__file__), "check", "--root", args.root, "--rulegrid", args.rulegrid]
    for u in use:
        cmd += ["--use", u]
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr, time.time() - t0


def expect_caught(args, label, use, cell, pins, log):
    rc, text, dt = run_check(args, use)
    write(log, text)
    fails = [ln for ln in text.splitlines() if ln.startswith("pindir: FAIL")]
    named = {p: [ln for ln in fails if f" {cell} pin {p}: " in ln] for p in pins}
    if rc != 0 and fails and all(named.values()):
        first = named[pins[0]][0].replace("pindir: FAIL ", "")
        return True, f"CAUGHT {label} ({dt:.1f} s): {first}"
    why = f"exit {rc}" if rc == 0 else "no FAIL line naming " + ", ".join(f"{cell} pin {p}" for p in pins if not named[p])
    return False, f"NOT CAUGHT {label}: {why} (log {log})"


def sub_line(text, lineno, old, new):
    lines = text.split("\n")
    assert old in lines[lineno - 1], (lineno, old, lines[lineno - 1])
    lines[lineno - 1] = lines[lineno - 1].replace(old, new, 1)
    return "\n".join(lines)


def selftest(args):
    kit = Kit(args.root, args.rulegrid)
    base = check(kit, out=lambda s: None)
    if base:
        print(f"pindir-selftest: the committed kit itself fails ({base} FAIL lines): damaged copies are not judged")
        return 1
    cells = kit.cells()
    views = {c: {} for c in cells}
    for c in cells:
        for name, rel, reader in ((".sym", f"cells/{c}/{c}.sym", read_sym), ("LEF", f"cells/{c}/{c}.lef", read_lef),
                                  (".desc", f"cells/{c}/{c}.desc", read_desc), ("Verilog", f"cells/{c}/{c}.v", read_verilog),
                                  ("CDL", f"cells/{c}/{c}.cdl", read_cdl)):
            if kit.exists(rel):
                views[c][name] = (rel, reader(kit, c))
    libs = {c: read_liberty(kit.path(f"lib/rulegrid_{c}.lib"), f"Liberty {c}") for c in CORNERS if kit.exists(f"lib/rulegrid_{c}.lib")}
    damages = []    # (label, rel path, damaged text, cell, [pins])

    def first(view, pred, cells_order=cells):
        for c in cells_order:
            if view in views[c]:
                for p, s in views[c][view][1].pins.items():
                    if pred(c, p, s):
                        return c, p, s
        return None

    def lineno(stmt):
        return int(stmt.where.rsplit(":", 1)[1])

    def text_of(rel):
        return read_text(kit.path(rel))
    # 1. LEF: one signal input pin's DIRECTION flipped to OUTPUT (the first cell with one)
    hit = first("LEF", lambda c, p, s: s.role == "signal" and s.direction == "input")
    if hit:
        c, p, s = hit
        rel = views[c]["LEF"][0]
        damages.append(("LEF signal pin INPUT -> OUTPUT", rel, sub_line(text_of(rel), lineno(s), "INPUT", "OUTPUT"), c, [p]))
    # the kit's bias driver: the pin every view of its cell states as a driven bias pin
    driver = first(".desc", lambda c, p, s: s.role == "bias" and s.direction == "output")
    if not driver:
        print("pindir-selftest: no cell drives a bias pin in its .desc (direction: output): the kit has no bias "
              "reference, so the bias damages cannot be made")
        return 1
    bc, bp, bs = driver
    # 2. the bias driver's LEF with the pin back to INPUT
    s = views[bc]["LEF"][1].pins[bp]
    rel = views[bc]["LEF"][0]
    damages.append(("bias driver's LEF pin OUTPUT -> INPUT", rel, sub_line(text_of(rel), lineno(s), "OUTPUT", "INPUT"), bc, [bp]))
    # 3. one Liberty corner (the last): an output pin of the last cell that has one flipped to input
    lc = CORNERS[-1]
    rel = f"lib/rulegrid_{lc}.lib"
    outs = [(c, p, st) for c in sorted(libs[lc]) for p, st in libs[lc][c].pins.items()
            if st.role == "signal" and st.direction == "output"]
    if outs:
        c, p, st = outs[-1]
        damages.append((f"Liberty {lc} pin direction output -> input", rel,
                        sub_line(text_of(rel), lineno(st), "output", "input"), c, [p]))
    # 4. the bias driver's pg_pin in another corner back to input
    lc2 = CORNERS[0]
    rel = f"lib/rulegrid_{lc2}.lib"
    st = libs[lc2][bc].pins[bp]
    damages.append((f"bias driver's Liberty {lc2} pg_pin direction output -> input", rel,
                    sub_line(text_of(rel), lineno(st), "output", "input"), bc, [bp]))
    # 5. a CDL *.PININFO entry flipped (:I -> :O), in a cell in the middle of the kit
    mid = cells[len(cells) // 2:] + cells[:len(cells) // 2]
    hit = first("CDL", lambda c, p, s: s.direction == "input", mid)
    if hit:
        c, p, s = hit
        rel = views[c]["CDL"][0]
        damages.append(("CDL *.PININFO I -> O", rel, sub_line(text_of(rel), lineno(s), f" {p}:I", f" {p}:O"), c, [p]))
    # 6. a CDL *.PININFO entry left out (a pin the CDL's PININFO does not state)
    hit = first("CDL", lambda c, p, s: s.direction == "output", list(reversed(cells)))
    if hit:
        c, p, s = hit
        rel = views[c]["CDL"][0]
        damages.append(("CDL *.PININFO entry dropped", rel, sub_line(text_of(rel), lineno(s), f" {p}:O", ""), c, [p]))
    # 7. a Verilog model's first input declaration made an output (every name on that line flips)
    hit = first("Verilog", lambda c, p, s: s.direction == "input", list(reversed(cells)))
    if hit:
        c, p, s = hit
        rel = views[c]["Verilog"][0]
        damages.append(("Verilog input -> output", rel, sub_line(text_of(rel), lineno(s), "input", "output"), c, [p]))
    # 8. the bias driver's .desc without its direction (a bias pin is then an input)
    rel = views[bc][".desc"][0]
    t = text_of(rel)
    dl = lineno(bs)
    line = t.split("\n")[dl - 1]
    mm = re.search(r",\s*direction\s*:\s*output", line)
    if mm:
        damages.append(("bias driver's .desc without 'direction: output'", rel,
                        sub_line(t, dl, mm.group(0), ""), bc, [bp]))
    else:
        print(f"pindir-selftest: {rel}:{dl}: cannot find 'direction: output' on the bias pin's line")
        return 1
    # 9. the bias driver's .sym without 'output' on its bias pin line
    s = views[bc][".sym"][1].pins[bp]
    rel = views[bc][".sym"][0]
    t = text_of(rel)
    line = t.split("\n")[lineno(s) - 1]
    mm = re.search(r"(\bbias)\s+output\b", line)
    if mm:
        damages.append(("bias driver's .sym without 'output'", rel, sub_line(t, lineno(s), mm.group(0), mm.group(1)),
                        bc, [bp]))
    # 10. a .desc signal input described as an output (a pair: both pins flip)
    hit = first(".desc", lambda c, p, s: s.role == "signal" and s.direction == "input" and "pair of" not in s.word, mid[1:] + mid[:1])
    if hit:
        c, p, s = hit
        rel = views[c][".desc"][0]
        damages.append((".desc dir input -> output", rel, sub_line(text_of(rel), lineno(s), "dir: input", "dir: output"), c, [p]))
    if len(damages) < 10:
        print(f"pindir-selftest: only {len(damages)} of 10 damaged copies could be made from the kit's views")
        return 1
    bad = 0
    for k, (label, rel, text, cell, pins) in enumerate(damages, 1):
        dpath = os.path.join(args.work, f"d{k:02d}", rel)
        write(dpath, text)
        ok, line = expect_caught(args, label, [f"{rel}={dpath}"], cell, pins, os.path.join(args.work, f"d{k:02d}.log"))
        print(f"pindir-selftest: {line}")
        bad += not ok
    if bad:
        print(f"pindir-selftest: {bad} of {len(damages)} damaged copies NOT caught")
        return 1
    print(f"pindir-selftest: {len(damages)} damaged copies, each caught naming its cell and pin")
    return 0


def run_case(args):
    kit = Kit(args.root, args.rulegrid)
    bad = 0
    for casedir in args.cases:
        lefs = sorted(glob.glob(os.path.join(casedir, "*.lef")))
        if not lefs:
            print(f"pindir-case: FAIL {casedir}: no LEF in the case (is ../shared beside the clone? SHARED=...)")
            bad += 1
            continue
        for lef in lefs:
            toks = lef_tokens(lef)
            cells = [toks[i + 1][0] for i in range(len(toks) - 1) if toks[i][0] == "MACRO"]
            if not cells:
                print(f"pindir-case: FAIL {lef}:1: no MACRO")
                bad += 1
                continue
            use = []
            expect = []
            for cell in cells:
                rel = f"cells/{cell}/{cell}.lef"
                if not kit.exists(rel):
                    print(f"pindir-case: FAIL {lef}: MACRO {cell} is not a cell of the kit (no {rel})")
                    bad += 1
                    continue
                mine, theirs = read_lef(kit, cell), read_lef(kit, cell, lef)
                pins = [p for p in theirs.pins if p not in mine.pins or mine.pins[p].direction != theirs.pins[p].direction]
                pins += [p for p in mine.pins if p not in theirs.pins]
                if not pins:
                    print(f"pindir-case: FAIL {lef}: MACRO {cell} states the same pins and directions as {rel}: "
                          "nothing for the check to reject")
                    bad += 1
                    continue
                use.append(f"{rel}={lef}")
                expect.append((cell, pins))
            if not use:
                continue
            rc, text, dt = run_check(args, use)
            name = os.path.basename(os.path.normpath(casedir))
            log = os.path.join(args.work, name, os.path.basename(lef) + ".log")
            write(log, text)
            fails = [ln for ln in text.splitlines() if ln.startswith("pindir: FAIL")]
            for cell, pins in expect:
                missing = [p for p in pins if not any(f" {cell} pin {p}: " in ln for ln in fails)]
                if rc == 0 or missing:
                    print(f"pindir-case: FAIL {name}: {lef} in place of cells/{cell}/{cell}.lef was NOT rejected "
                          f"naming {cell} pin {', '.join(missing or pins)} (exit {rc}, log {log})")
                    bad += 1
                else:
                    for p in pins:
                        ln = next(ln for ln in fails if f" {cell} pin {p}: " in ln)
                        print(f"pindir-case: {name}: rejected in {dt:.1f} s (exit {rc}): {ln.replace('pindir: FAIL ', '')}")
    return 1 if bad else 0


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("mode", choices=("check", "selftest", "case"))
    ap.add_argument("--case", action="append", default=[], dest="cases", metavar="CASEDIR",
                    help="case: a folder whose LEFs stand in place of the committed ones (repeatable)")
    ap.add_argument("--root", default=".")
    ap.add_argument("--rulegrid", required=True, help="the rulegrid tool (reads the .sym: rulegrid pins)")
    ap.add_argument("--use", action="append", default=[], metavar="PATH=REPLACEMENT")
    ap.add_argument("--work", default="build/pindir")
    a = ap.parse_args()
    a.rulegrid = os.path.abspath(a.rulegrid)
    if not os.access(a.rulegrid, os.X_OK):
        raise SystemExit(f"pindir: {a.rulegrid}: no rulegrid tool there (make tool)")
    if a.mode == "check":
        if a.cases:
            raise SystemExit("pindir: check takes no case folders")
        kit = Kit(a.root, a.rulegrid, a.use)
        n = check(kit)
        print(f"pindir: {'FAIL: ' + str(n) + ' problem(s)' if n else 'every pin of every cell has one direction in all its views'}"
              f" ({len(kit.cells())} cells)")
        return 1 if n else 0
    if a.mode == "selftest":
        return selftest(a)
    if not a.cases:
        raise SystemExit("pindir: case needs at least one case folder")
    return run_case(a)


if __name__ == "__main__":
    sys.exit(main())
