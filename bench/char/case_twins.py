#!/usr/bin/env python3
"""Twins of the shared Liberty cases (../shared/cases/c-lib1, c-tol1, c-hdr1), rebuilt from today's lib/ (issue 27).

Each shared case file is a copy of a committed Liberty file of its day with one named change (its README). When the
Liberty view gains lines the case is not about (issue 27: the limits max_transition / default_max_transition /
max_capacitance, liberty.LIMIT_ATTRS), the stale copy would be rejected for them too. So CI runs each case on its
twin: today's file of that corner with exactly the change the case's README names, made by a script (the table
scaling of liberty.py's own number format, the header condition of another file), and proves the twin is the same
change: the shared file and its twin may differ only in liberty.LIMIT_ATTRS lines (and in STALE, lines that changed
before the case was made, named below); everything else, the case's own change included, must be equal line for
line.

  case_twins.py --cases ../shared/cases --lib lib --out build/cases [--selftest]
writes build/cases/<case>/<folder>/<file> for every case file of TWINS, prints each twin check; exit 1 on a twin that
differs from its shared file in any other line. --selftest: each twin rebuilt with its change made differently (a
table scaled one step of the case's factor off, a sense left as it was, the header's temperature kept) must be told
apart by the same check.
"""
import argparse
import difflib
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import liberty  # noqa: E402

# Lines of a shared copy that were changed in the committed view before the case was made, not by the case and not by
# the mend of issue 27: (cell, group line, the copy's line, today's line, why). CI's Liberty check does not compare
# them (pindir-check compares the committed files' pin directions).
STALE = [("rg_bias_1", "pg_pin (VB) {", "direction : input;", "direction : output;",
          "b30eed1: rg_bias_1 drives VB (the .desc says who drives a bias pin); c-lib1 and c-tol1 were copied before")]


def _scale_values(body, k, fmt=liberty.f):
    """The numbers of a values ( ... ) body times k, written by fmt (liberty.py's number format by default)."""
    return re.sub(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", lambda x: fmt(float(x.group(0)) * k), body)


def _timing_groups(text, cell, pin=None, related=None):
    """[(start, end)] of the timing groups of cell (of output pin pin; with related_pin in related)."""
    a, b = liberty.cell_span(text, cell)
    out = []
    for mp in re.finditer(r"^    pin \((\w+)\) \{\n(.*?)^    \}\n", text[a:b], re.M | re.S):
        if pin is not None and mp.group(1) != pin:
            continue
        base = a + mp.start(2)
        for mt in re.finditer(r"^      timing \(\) \{\n(.*?)^      \}\n", mp.group(2), re.M | re.S):
            rel = re.search(r'related_pin : "(\w+)";', mt.group(1))
            if related is None or (rel and rel.group(1) in related):
                out.append((base + mt.start(), base + mt.end()))
    return out


def scale_tables(text, cell, keys, k, pin=None, related=None, fmt=liberty.f):
    """text with the tables keys of cell's timing groups (output pin pin, related_pin in related) times k."""
    for s, e in reversed(_timing_groups(text, cell, pin, related)):
        grp = text[s:e]
        for key in keys:
            grp = re.sub(r"(" + key + r" \(\w+\) \{\s*values \()([^;]*)(\);)",
                         lambda m: m.group(1) + _scale_values(m.group(2), k, fmt) + m.group(3), grp)
        text = text[:s] + grp + text[e:]
    return text


def swap_senses(text):
    sw = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    return re.sub(r"timing_sense : (positive_unate|negative_unate);", lambda m: f"timing_sense : {sw[m.group(1)]};",
                  text)


def header_as(text, other, attrs, comment_keys=("temperature", "VDD")):
    """text with the header conditions attrs (liberty.HEADER_ATTRS) the file other states; the comment's
    temperature and VDD (not its model corners) too."""
    for attr in attrs:
        new = liberty.damage_header(text, attr, other)
        text = new if new is not None else text
    m, mo = liberty.COMMENT_RE.search(text), liberty.COMMENT_RE.search(other)
    if m and mo:
        part = m.group(0)
        if "temperature" in comment_keys:
            part = part.replace(f", {m.group(5)} C,", f", {mo.group(5)} C,")
        if "VDD" in comment_keys:
            part = part.replace(f"VDD {m.group(6)} V)", f"VDD {mo.group(6)} V)")
        text = text[:m.start()] + part + text[m.end():]
    return text


def _tol_factor(name):
    """rulegrid_typ_plus12.lib -> 1.12, rulegrid_typ_minus9.5.lib -> 0.905 (the case's scale, its README)."""
    m = re.search(r"_(plus|minus)([\d.]+)\.lib$", name)
    return 1 + (1 if m.group(1) == "plus" else -1) * float(m.group(2)) / 100


TOL_FMT = "{:.4f}".format
HDR = ("nom_temperature", "nom_voltage", "operating_conditions temperature", "operating_conditions voltage",
       "voltage_map VDD")
# (case, folder, file, the README's change as a function of (today's file text, {corner: today's text}), its damaged
# rebuild for the selftest)
TWINS = [
    ("c-lib1", "slow-delay-halved", "rulegrid_slow.lib",
     lambda t, L: scale_tables(t, "rg_dff_1", ("cell_rise", "cell_fall"), 0.5, related=("CK", "CKN")),
     lambda t, L: scale_tables(t, "rg_dff_1", ("cell_rise",), 0.5, related=("CK", "CKN"))),
    ("c-lib1", "sense-swapped", "rulegrid_typ.lib", lambda t, L: swap_senses(t),
     lambda t, L: swap_senses(t).replace("timing_sense : negative_unate;", "timing_sense : positive_unate;", 1)),
] + [("c-tol1", "", name,   # (the case wrote its scaled table with four decimals)
      (lambda k: lambda t, L: scale_tables(t, "rg_latcht_1", ("cell_rise",), k, pin="Q", related=("D",),
                                           fmt=TOL_FMT))(_tol_factor(name)),
      (lambda k: lambda t, L: scale_tables(t, "rg_latcht_1", ("cell_rise",), k + (k - 1) / 10, pin="Q",
                                           related=("D",), fmt=TOL_FMT))(_tol_factor(name)))
     for name in ("rulegrid_typ_plus12.lib", "rulegrid_typ_minus9.5.lib", "rulegrid_typ_plus7.lib",
                  "rulegrid_typ_minus7.lib")] + [
    ("c-hdr1", "slow-as-typ", "rulegrid_slow.lib", lambda t, L: header_as(t, L["typ"], HDR),
     lambda t, L: header_as(t, L["typ"], HDR[1:], ("VDD",))),
    ("c-hdr1", "fast-as-typ", "rulegrid_fast.lib", lambda t, L: header_as(t, L["typ"], HDR),
     lambda t, L: header_as(t, L["typ"], HDR[2:], ())),
]


def _context(lines, i):
    """(cell, innermost group line) of line i of a Liberty file."""
    cell = group = None
    depth_want = len(lines[i]) - len(lines[i].lstrip()) - 2
    for j in range(i, -1, -1):
        ln = lines[j]
        ind = len(ln) - len(ln.lstrip())
        if group is None and ln.rstrip().endswith("{") and ind == depth_want:
            group = ln.strip()
        m = re.match(r"^  cell \((\w+)\) \{", ln)
        if m:
            cell = m.group(1)
            break
    return cell, group


def twin_diff(shared, twin, used=None):
    """Lines where the shared file and its twin differ other than liberty.LIMIT_ATTRS lines and STALE: [text];
    used: a list the STALE entries that were needed are appended to."""
    lim = re.compile(r"^\s*(" + "|".join(liberty.LIMIT_ATTRS) + r") : [^;]*;\s*$")
    a = [ln for ln in shared.splitlines() if not lim.match(ln)]
    b = [ln for ln in twin.splitlines() if not lim.match(ln)]
    bad = []
    if len(a) == len(b):   # (the usual case: line for line, without a sequence match)
        ops = [("replace", i, i + 1, i, i + 1) for i in range(len(a)) if a[i] != b[i]]
    else:
        ops = difflib.SequenceMatcher(None, a, b, autojunk=False).get_opcodes()
    for op, i1, i2, j1, j2 in ops:
        if op == "equal":
            continue
        if op == "replace" and i2 - i1 == j2 - j1:
            for i, j in zip(range(i1, i2), range(j1, j2)):
                cell, group = _context(a, i)
                st = [e for e in STALE if (cell, group, a[i].strip(), b[j].strip()) == e[:4]]
                if st:
                    if used is not None:
                        used += st
                    continue
                bad.append(f"line {i + 1}: '{a[i].strip()}' in the shared file, '{b[j].strip()}' in the twin "
                           f"({cell or 'header'}, {group})")
            continue
        bad.append(f"lines {i1 + 1}-{i2}: {op} ('{' / '.join(x.strip() for x in a[i1:i2][:2])}' vs "
                   f"'{' / '.join(x.strip() for x in b[j1:j2][:2])}')")
    return bad


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cases", required=True)
    ap.add_argument("--lib", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--selftest", action="store_true")
    a = ap.parse_args()
    today = {c: open(os.path.join(a.lib, f"rulegrid_{c}.lib")).read() for c in ("typ", "slow", "fast")}
    bad = 0
    for case, folder, name, change, wrong in TWINS:
        corner = re.match(r"rulegrid_(typ|slow|fast)", name).group(1)
        rel = os.path.join(case, folder, name)
        shared = open(os.path.join(a.cases, rel)).read()
        twin = change(today[corner], today)
        if twin == today[corner]:
            print(f"case-twins {rel}: FAIL the README's change made nothing in today's rulegrid_{corner}.lib")
            bad += 1
            continue
        dst = os.path.join(a.out, rel)
        os.makedirs(os.path.dirname(dst), exist_ok=True)
        open(dst, "w").write(twin)
        used = []
        diff = twin_diff(shared, twin, used)
        nlim = sum(1 for ln in twin.splitlines() if re.match(r"^\s*(" + "|".join(liberty.LIMIT_ATTRS) + ") :", ln))
        if diff:
            bad += 1
            print(f"case-twins {rel}: FAIL the twin ({dst}) differs from the shared file beyond the limit lines:")
            for d in diff[:6]:
                print("  " + d)
        else:
            print(f"case-twins {rel}: twin {dst} = the shared file but for its {nlim} limit lines"
                  + "".join(f" and {c} {g[:-2]} '{x}' -> '{y}' ({why})" for c, g, x, y, why in used))
        if a.selftest:
            w = wrong(today[corner], today)
            wd = twin_diff(shared, w)
            if wd:
                print(f"case-twins {rel}: selftest: a twin with the change made differently is told apart ({wd[0]})")
            else:
                bad += 1
                print(f"case-twins {rel}: selftest: a twin with the change made differently was NOT told apart")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
