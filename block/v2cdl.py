#!/usr/bin/env python3
"""Reference netlist for the kit LVS from the block's structural Verilog + the cells' CDLs.

  v2cdl.py --verilog B.v --top T --out B.cdl --include-cdl F [--include-cdl F2 ..]

Each Verilog instance `cell inst (.pin(net), ...)` becomes `Xinst nets.. cell` in the pin order of
the cell's .SUBCKT (from the included CDLs); the CDL's VDD/VSS pins go to the block's VDD/VSS
(the Verilog has no power pins: OpenROAD connects them globally).  The included CDLs are referenced
by .INCLUDE where they lie (never copied).  Any other unconnected CDL pin is an error.
"""
import argparse, os, re, sys

POWER = {'VDD': 'VDD', 'VSS': 'VSS'}


def subckt_pins(paths):
    """{cell: pins in .SUBCKT order} of every subcircuit in the CDL files (also used by block/make_block.py)."""
    pins = {}
    for p in paths:
        text = open(p).read().replace('\n+', ' ')
        for m in re.finditer(r'^\s*\.SUBCKT\s+(\S+)\s+([^\n]*)$', text, re.M | re.I):
            pins[m.group(1)] = [x for x in m.group(2).split() if '=' not in x]
    return pins


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--verilog', required=True)
    ap.add_argument('--top', required=True)
    ap.add_argument('--out', required=True)
    ap.add_argument('--include-cdl', action='append', required=True)
    a = ap.parse_args()
    src = re.sub(r'//[^\n]*', '', open(a.verilog).read())
    src = re.sub(r'/\*.*?\*/', '', src, flags=re.S)
    m = re.search(r'\bmodule\s+%s\s*\((.*?)\)\s*;(.*?)\bendmodule' % re.escape(a.top), src, re.S)
    if not m:
        sys.exit('v2cdl.py: %s: no module %s' % (a.verilog, a.top))
    ports = [p.strip() for p in m.group(1).split(',') if p.strip()]
    body = m.group(2)
    order = subckt_pins(a.include_cdl)
    lines = []
    for im in re.finditer(r'^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;', body, re.M | re.S):
        cell, inst, conns = im.groups()
        if cell in ('input', 'output', 'inout', 'wire', 'assign', 'supply0', 'supply1'):
            continue
        if cell not in order:
            sys.exit('v2cdl.py: %s: instance %s of %s, which no included CDL defines' % (a.verilog, inst, cell))
        conn = dict(re.findall(r'\.(\w+)\s*\(\s*([^)\s]*)\s*\)', conns))
        nets = []
        for p in order[cell]:
            if p in conn and conn[p]:
                nets.append(conn[p])
            elif p in POWER:
                nets.append(POWER[p])
            else:
                sys.exit('v2cdl.py: %s: instance %s (%s) leaves pin %s unconnected' % (a.verilog, inst, cell, p))
        lines.append('X%s %s %s' % (inst.lstrip('\\'), ' '.join(nets), cell))
    with open(a.out, 'w') as f:
        f.write('* %s: reference netlist from %s (block/v2cdl.py)\n' % (a.top, a.verilog))
        for p in a.include_cdl:
            f.write('.INCLUDE "%s"\n' % os.path.abspath(p))
        f.write('.SUBCKT %s %s\n' % (a.top, ' '.join(ports + [p for p in ('VDD', 'VSS') if p not in ports])))
        f.write('\n'.join(lines) + '\n.ENDS %s\n' % a.top)
    print('v2cdl: %s: %d instances, %d ports -> %s' % (a.top, len(lines), len(ports), a.out))


if __name__ == '__main__':
    main()
