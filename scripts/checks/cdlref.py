#!/usr/bin/env python3
"""A cell's LVS reference that sees its hand CDL's port order, the port-order check, and damaged hand CDLs (issue 30).

  cdlref.py ref    --cell C --cdl HAND --sym SYM --out REF [--rulegrid R]
  cdlref.py order  --cell C --cdl HAND --sym SYM [--verilog V] [--rulegrid R]
  cdlref.py damage --kind K --cell C (--cdl HAND | --verilog V) --out OUT [--swap P:Q]
  cdlref.py caught --lvsdb F --touched OUT.touched

The order a netlist instantiating the cell by position relies on (the SPICE interface the hand CDL publishes, the
Verilog model's ports) is the .sym's pin lines as the tool reads them (`rulegrid pins`; the LEF's PIN order follows it).

ref: the kit LVS matches a cell's top pins by name, so the order of the hand CDL's .SUBCKT line is invisible to it.
REF is the hand CDL with its subcircuit renamed C__hand, instantiated by position inside `.SUBCKT C <published
order>`: a hand CDL whose .SUBCKT line orders its ports otherwise connects them to the wrong top pins, and the LVS
fails.  Refused (exit 1): a hand CDL whose ports are not the published pins.

order: the .SUBCKT line and the Verilog model's module header (its pins; it leaves out supplies and VB) must list
the ports in the published order (exit 1 otherwise).  It also catches what no LVS can see: two ports the circuit is
symmetric in (rg_term50_1's P and N), exchanged, give the same circuit.

damage: a damaged copy of the hand CDL (never committed), devices picked from what the file says:
  size-mos-w   the first MOS's W    times 1 + PAST * REL_TOL          -> LVS must fail
  size-mos-l   the last MOS's L     times 1 + PAST * REL_TOL          -> LVS must fail
  size-res     the first resistor's l times 1 + PAST * REL_TOL        -> LVS must fail
  size-npn     the first npn13G2's le times 1 + PAST * REL_TOL        -> LVS must fail
  size-inside  every W, L, w, l, le, we of every device times 1 +- INSIDE * REL_TOL (sign alternating by device)
                                                                      -> LVS must pass
  ports        two ports (--swap P:Q) exchanged in the .SUBCKT line only, the body unchanged -> LVS must fail
  verilog-ports  two ports (--swap P:Q) exchanged in the header of the Verilog model --verilog (OUT a .v)
                                                                      -> cdlref.py order must refuse it
It writes OUT.touched: what the damage concerns (the sized device; the swapped ports and the devices on them).

caught: after a failing LVS, the cross-reference of F must show one of the touched devices unmatched or matched
with a warning, or a swapped port's layout pin paired with a reference pin of another name (the LVS failed on
the damage, not elsewhere).  Run with the kit's Python (klayout.db).
"""
import argparse, os, re, subprocess, sys

# The kit LVS's tolerance on device sizes, measured (issue 30) with the kit's run_lvs.py --run_mode=flat on
# rg_latcht_1's hand CDL, one parameter of one device scaled by 1 + r:
#   MOS W (MC1 11.82u, MT 16u), MOS L (MC1 0.13u, MT 0.5u), rppd w and l (RL1 2u, 1.98u), npn13G2 le and we:
#   r = 0.8e-6 (MC1 W also 0.95e-6, -0.8e-6) MATCH; r = 1.05e-6 (MC1 W), 1.2e-6 (all of them), -1.5e-6 FAIL.
# A relative tolerance of 1e-6 on every size parameter, whatever its magnitude (KLayout's default compare of
# primary device parameters; the kit sets its own only on inductors and diodes).  The damaged copies lie PAST
# and INSIDE times that tolerance from the hand CDL's value.
REL_TOL = 1e-6
PAST = 1.5
INSIDE = 0.5

KINDS = ('size-mos-w', 'size-mos-l', 'size-res', 'size-npn', 'size-inside', 'ports', 'verilog-ports')
SIZE_PARAMS = {'mos': ('w', 'l'), 'npn': ('le', 'we'), 'res': ('w', 'l')}


def die(msg, code=1):
    print('cdlref.py: ' + msg)
    sys.exit(code)


def logical_lines(text):
    """The CDL's lines with '+' continuations joined."""
    out = []
    for l in text.split('\n'):
        if l.lstrip().startswith('+') and out:
            out[-1] += ' ' + l.lstrip()[1:]
        else:
            out.append(l)
    return out


def subckt(lines, cell):
    """(index of the .SUBCKT line of cell, its ports)."""
    for i, l in enumerate(lines):
        w = l.split()
        if len(w) >= 2 and w[0].upper() == '.SUBCKT' and w[1] == cell:
            return i, [p for p in w[2:] if '=' not in p]
    die('no .SUBCKT %s in the CDL' % cell)


def device_kind(words):
    """'mos', 'npn', 'res' or None for an element line (split)."""
    if not words or words[0][0].upper() not in 'MQR':
        return None
    models = [t for t in words[1:] if '=' not in t]
    model = models[-1].lower() if models else ''
    if words[0][0].upper() == 'M' and model.startswith('sg13_'):
        return 'mos'
    if words[0][0].upper() == 'Q' and model.startswith('npn13g2'):
        return 'npn'
    if words[0][0].upper() == 'R' and model in ('rppd', 'rsil', 'rhigh'):
        return 'res'
    return None


def scale(words, param, factor):
    """Scale param=value (case-insensitive name, SPICE suffix kept) in words; returns (old, new)."""
    for j, t in enumerate(words):
        k, eq, v = t.partition('=')
        if eq and k.lower() == param:
            m = re.fullmatch(r'([-+0-9.eE]+)([a-zA-Z]*)', v)
            if not m:
                die('cannot read %s of %s' % (t, words[0]))
            new = '%s=%s%s' % (k, '%.12g' % (float(m.group(1)) * factor), m.group(2))
            words[j] = new
            return t, new
    die('device %s has no %s' % (words[0], param), 2)


def published_order(sym, rulegrid):
    p = subprocess.run([rulegrid, 'pins', sym], capture_output=True, text=True)
    if p.returncode != 0:
        die('rulegrid pins %s failed: %s' % (sym, (p.stderr.strip().splitlines() or ['?'])[-1]))
    return [l.split()[0] for l in p.stdout.splitlines()[1:] if l.strip()]


def verilog_ports(path, cell):
    src = re.sub(r'//[^\n]*|/\*.*?\*/', '', open(path).read(), flags=re.S)
    m = re.search(r'\bmodule\s+%s\s*\((.*?)\)\s*;' % re.escape(cell), src, re.S)
    if not m:
        die('%s: no module %s' % (path, cell))
    return [re.findall(r'\w+', p)[-1] for p in m.group(1).split(',') if re.findall(r'\w+', p)]


def cmd_ref(a):
    order = published_order(a.sym, a.rulegrid)
    lines = logical_lines(open(a.cdl).read())
    i, ports = subckt(lines, a.cell)
    if sorted(ports) != sorted(order) or len(set(ports)) != len(ports):
        die('%s: .SUBCKT %s has ports %s; the cell publishes %s (%s)'
            % (a.cdl, a.cell, ' '.join(ports), ' '.join(order), a.sym))
    inner = a.cell + '__hand'
    if any(inner in l for l in lines):
        die('%s already names %s' % (a.cdl, inner))
    out = []
    for l in lines:
        w = l.split()
        if w and w[0].upper() in ('.SUBCKT', '.ENDS') and len(w) >= 2 and w[1] == a.cell:
            l = re.sub(r'(\S+\s+)%s\b' % re.escape(a.cell), r'\g<1>' + inner, l, count=1)
        out.append(l)
    with open(a.out, 'w') as f:
        f.write('* LVS reference of %s made by scripts/checks/cdlref.py from %s (not to be edited or committed):\n'
                '* the hand CDL, its subcircuit renamed %s, instantiated by position in the published order\n'
                '* (%s pin lines, rulegrid pins)\n' % (a.cell, a.cdl, inner, a.sym))
        f.write('\n'.join(out).rstrip('\n') + '\n')
        f.write('.SUBCKT %s %s\nX0 %s %s\n.ENDS %s\n' % (a.cell, ' '.join(order), ' '.join(order), inner, a.cell))
    print('cdlref: %s: LVS reference %s (ports %s)' % (a.cell, a.out, ' '.join(order)))


def cmd_order(a):
    order = published_order(a.sym, a.rulegrid)
    _, ports = subckt(logical_lines(open(a.cdl).read()), a.cell)
    bad = []
    if ports != order:
        bad.append('%s: .SUBCKT %s %s; the cell publishes %s (%s)' % (a.cdl, a.cell, ' '.join(ports), ' '.join(order), a.sym))
    if a.verilog:
        v = verilog_ports(a.verilog, a.cell)
        if [p for p in order if p in v] != v or not set(v) <= set(order):
            bad.append('%s: module %s (%s); the cell publishes %s (%s)'
                       % (a.verilog, a.cell, ', '.join(v), ' '.join(order), a.sym))
    for b in bad:
        print('cdlref: FAIL port order ' + b)
    if bad:
        sys.exit(1)
    print('cdlref: %s: the hand CDL%s in the published port order (%s)'
          % (a.cell, ' and the Verilog model are' if a.verilog else ' is', ' '.join(order)))


def swap_pair(a, ports, what):
    if not a.swap or a.swap.count(':') != 1:
        die('%s needs --swap P:Q' % a.kind, 2)
    p, q = a.swap.split(':')
    if p not in ports or q not in ports or p == q:
        die('cannot swap %s and %s: %s has %s' % (p, q, what, ' '.join(ports)), 2)
    return p, q


def verilog_damage(a):
    src = open(a.verilog).read()
    m = re.search(r'\bmodule\s+%s\s*\((.*?)\)\s*;' % re.escape(a.cell), src, re.S)
    if not m:
        die('%s: no module %s' % (a.verilog, a.cell), 2)
    p, q = swap_pair(a, verilog_ports(a.verilog, a.cell), 'module %s' % a.cell)
    head = re.sub(r'\b(%s|%s)\b' % (p, q), lambda x: q if x.group(1) == p else p, m.group(1))
    out = src[:m.start(1)] + head + src[m.end(1):]
    print('damage verilog-ports on %s (%s): module %s (%s)' % (a.cell, a.verilog, a.cell, ' '.join(head.split())))
    with open(a.out, 'w') as f:
        f.write(out)


def cmd_damage(a):
    if a.kind == 'verilog-ports':
        return verilog_damage(a)
    lines = logical_lines(open(a.cdl).read())
    i, ports = subckt(lines, a.cell)
    devs = []                       # (line index, kind) of the devices of the cell's subcircuit, in file order
    for j in range(i + 1, len(lines)):
        w = lines[j].split()
        if w and w[0].upper() == '.ENDS':
            break
        k = device_kind(w)
        if k:
            devs.append((j, k))
    touched = []
    print('damage %s on %s (%s):' % (a.kind, a.cell, a.cdl))
    if a.kind == 'ports':
        p, q = swap_pair(a, ports, '.SUBCKT %s' % a.cell)
        w = lines[i].split()
        ip, iq = w.index(p, 2), w.index(q, 2)
        w[ip], w[iq] = w[iq], w[ip]
        lines[i] = ' '.join(w)
        print('  .SUBCKT line: ports %s and %s exchanged -> %s' % (p, q, lines[i]))
        for j, k in devs:
            w = lines[j].split()
            if p in w[1:] or q in w[1:]:
                touched.append(w)
    elif a.kind == 'size-inside':
        for n, (j, k) in enumerate(devs):
            w = lines[j].split()
            for par in SIZE_PARAMS[k]:
                old, new = scale(w, par, 1 + (-1) ** n * INSIDE * REL_TOL)
                print('  %s %s -> %s (%+g of the tolerance)' % (w[0], old, new, (-1) ** n * INSIDE))
            lines[j] = ' '.join(w)
        if not devs:
            die('no device to size', 2)
    else:
        kind, par, pick = {'size-mos-w': ('mos', 'w', 0), 'size-mos-l': ('mos', 'l', -1),
                           'size-res': ('res', 'l', 0), 'size-npn': ('npn', 'le', 0)}[a.kind]
        cands = [j for j, k in devs if k == kind]
        if not cands:
            die('no %s device in .SUBCKT %s' % (kind, a.cell), 2)
        j = cands[pick]
        w = lines[j].split()
        old, new = scale(w, par, 1 + PAST * REL_TOL)
        lines[j] = ' '.join(w)
        touched.append(w)
        print('  %s %s -> %s (%g times the LVS tolerance %g)' % (w[0], old, new, PAST, REL_TOL))
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, 'w') as f:
        f.write('\n'.join(lines))
    with open(a.out + '.touched', 'w') as f:
        for w in touched:
            models = [t for t in w[1:] if '=' not in t]
            f.write('device %s %s\n' % (w[0], models[-1]))
        if a.kind == 'ports':
            f.write('pin %s\npin %s\n' % (p, q))
    print('  -> ' + a.out)


def cmd_caught(a):
    import klayout.db as kdb
    touched = [l.split() for l in open(a.touched) if l.strip()]
    devices = [(w[1], w[2]) for w in touched if w[0] == 'device']
    pins = [w[1] for w in touched if w[0] == 'pin']
    if not devices and not pins:
        die('%s lists nothing' % a.touched)
    lvs = kdb.LayoutVsSchematic()
    lvs.read(a.lvsdb)
    xr = lvs.xref()
    hits = []
    for cp in xr.each_circuit_pair():
        for dp in xr.each_device_pair(cp):
            d = dp.second()
            if d is None or dp.status() == kdb.NetlistCrossReference.Match:
                continue
            # the SPICE reader names a device after its element name without the letter (MC1 -> C1), inside
            # the reference's wrapper X0 as 0.C1
            for name, model in devices:
                if (d.expanded_name().split('.')[-1].upper() == name[1:].upper()
                        and d.device_class().name.upper() == model.upper()):
                    hits.append('device %s (%s)' % (name, str(dp.status()).split('.')[-1]))
        # a layout pin paired with a schematic pin of another name (what the deck's flag_missing_ports fails)
        for pp in xr.each_pin_pair(cp):
            x, y = pp.first(), pp.second()
            if x and y and x.name() != y.name() and (x.name() in pins or y.name() in pins):
                hits.append('layout pin %s on the reference\'s %s' % (x.name(), y.name()))
    if not hits:
        die('the LVS failed, but the cross-reference %s flags none of %s: caught for another reason?'
            % (a.lvsdb, ', '.join([n for n, _ in devices] + pins)))
    print('    the LVS cross-reference flags the damage: ' + ', '.join(sorted(set(hits))))


def main():
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest='cmd', required=True)
    r = sub.add_parser('ref')
    r.add_argument('--cell', required=True)
    r.add_argument('--cdl', required=True)
    r.add_argument('--sym', required=True)
    r.add_argument('--out', required=True)
    r.add_argument('--rulegrid', default='build/tool/rulegrid')
    d = sub.add_parser('damage')
    d.add_argument('--kind', required=True, choices=KINDS)
    d.add_argument('--cell', required=True)
    d.add_argument('--cdl')
    d.add_argument('--verilog')
    d.add_argument('--out', required=True)
    d.add_argument('--swap')
    o = sub.add_parser('order')
    o.add_argument('--cell', required=True)
    o.add_argument('--cdl', required=True)
    o.add_argument('--sym', required=True)
    o.add_argument('--verilog')
    o.add_argument('--rulegrid', default='build/tool/rulegrid')
    c = sub.add_parser('caught')
    c.add_argument('--lvsdb', required=True)
    c.add_argument('--touched', required=True)
    a = ap.parse_args()
    {'ref': cmd_ref, 'order': cmd_order, 'damage': cmd_damage, 'caught': cmd_caught}[a.cmd](a)


if __name__ == '__main__':
    main()
