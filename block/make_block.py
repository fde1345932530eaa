#!/usr/bin/env python3
"""Write the test block's Verilog from lists of cells (no per-cell code); block/v2cdl.py turns it
into the reference netlist for the kit's LVS.

  make_block.py --top T --out-v B.v --lef L [--lef L2 ..]
                --ring CELL:N  [--cell CELL ..] [--stdcell CELL ..]
                --include-cdl F [--include-cdl F2 ..]

  ring     N instances of CELL in a ring: instance i's D/DN take instance i-1's Q/QN, alternate
           instances take the clocks CK/CKN swapped (a chain of master/slave latches)
  cell     one instance of each listed cell (every later cell joins by being listed)
  stdcell  one instance of each listed sg13g2_stdcell cell
Every pin not tied above becomes a block port <inst>_<pin>; a pin named like the bias net (VB)
goes to the block port VB (an output when a cell's LEF says its VB is DIRECTION OUTPUT: the block's bias
reference drives it; an input otherwise); POWER/GROUND pins (LEF USE) go to VDD/VSS.  Pin order of each cell in
the Verilog follows its .SUBCKT line in the included CDL files (which also proves each cell has one).
"""
import argparse, os, sys
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'scripts', 'lefcheck'))
import lefcheck  # noqa: E402
from v2cdl import subckt_pins  # noqa: E402  (block/, beside this script)

BIAS = 'VB'


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--top', required=True)
    ap.add_argument('--out-v', required=True)
    ap.add_argument('--lef', action='append', required=True)
    ap.add_argument('--ring')
    ap.add_argument('--cell', action='append', default=[])
    ap.add_argument('--stdcell', action='append', default=[])
    ap.add_argument('--include-cdl', action='append', default=[])
    a = ap.parse_args()
    macros = {}
    for p in a.lef:
        macros.update(lefcheck.parse_lef(p)[0])
    order = subckt_pins(a.include_cdl)
    insts = []          # (inst, cell, {pin: net})
    ports = {}          # net -> direction

    def pins_of(cell):
        if cell not in macros:
            sys.exit('make_block.py: no LEF MACRO %s in %s' % (cell, ' '.join(a.lef)))
        if cell not in order:
            sys.exit('make_block.py: no .SUBCKT %s in %s' % (cell, ' '.join(a.include_cdl)))
        return macros[cell].pins

    def tie(inst, cell, fixed):
        conn = {}
        for pin, p in pins_of(cell).items():
            if p['use'] == 'POWER':
                conn[pin] = 'VDD'
            elif p['use'] == 'GROUND':
                conn[pin] = 'VSS'
            elif pin in fixed:
                conn[pin] = fixed[pin]
            elif pin == BIAS:
                conn[pin] = BIAS
                # the block exports the bias a cell of it drives (its LEF says OUTPUT: a bias reference);
                # without one the block takes VB in
                if p['dir'] == 'OUTPUT' or ports.get(BIAS) == 'output':
                    ports[BIAS] = 'output'
                else:
                    ports[BIAS] = 'input'
            else:
                net = '%s_%s' % (inst, pin)
                conn[pin] = net
                ports[net] = {'INPUT': 'input', 'OUTPUT': 'output'}.get(p['dir'], 'inout')
        missing = [x for x in order[cell] if x not in conn]
        if missing:
            sys.exit('make_block.py: %s: CDL pins %s have no LEF PIN' % (cell, ' '.join(missing)))
        insts.append((inst, cell, conn))

    if a.ring:
        cell, n = a.ring.split(':')
        n = int(n)
        need = {'D', 'DN', 'Q', 'QN', 'CK', 'CKN'}
        if not need <= set(pins_of(cell)):
            sys.exit('make_block.py: ring cell %s lacks pins %s' % (cell, ' '.join(sorted(need - set(pins_of(cell))))))
        for i in range(n):
            j = (i - 1) % n
            ck, ckn = ('ck', 'ckn') if i % 2 == 0 else ('ckn', 'ck')
            tie('ring%d' % i, cell, {'D': 'q%d' % j, 'DN': 'qn%d' % j, 'Q': 'q%d' % i, 'QN': 'qn%d' % i,
                                     'CK': ck, 'CKN': ckn})
        ports['ck'] = ports['ckn'] = 'input'
        ports['q0'] = ports['qn0'] = 'output'
    for k, cell in enumerate(a.cell):
        tie('cml%d' % k, cell, {})
    for k, cell in enumerate(a.stdcell):
        tie('std%d' % k, cell, {})
    plist = sorted(ports)
    with open(a.out_v, 'w') as f:
        f.write('// %s: test block written by block/make_block.py (generated, not edited)\n' % a.top)
        f.write('module %s (%s);\n' % (a.top, ', '.join(plist)))
        for p in plist:
            f.write('  %s %s;\n' % (ports[p], p))
        nets = sorted({n for _, _, c in insts for n in c.values()} - set(plist) - {'VDD', 'VSS'})
        for n in nets:
            f.write('  wire %s;\n' % n)
        for inst, cell, conn in insts:
            sig = ['.%s(%s)' % (p, conn[p]) for p in order[cell] if conn[p] not in ('VDD', 'VSS')]
            f.write('  %s %s (%s);\n' % (cell, inst, ', '.join(sig)))
        f.write('endmodule\n')
    print('block %s: %d instances, %d ports -> %s' % (a.top, len(insts), len(plist), a.out_v))


if __name__ == '__main__':
    main()
