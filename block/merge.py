#!/usr/bin/env python3
"""Merge the routed block DEF with the GDS of every cell (KLayout), as ORFS's def2stream does, and
refuse silent geometry joins.

  merge.py --def D --top T --out O.gds --tech-lyt L --map M --lef L1 [--lef L2 ..] --gds G1 [--gds G2 ..]

The DEF is read with the LEFs (the macro cells come in as abstracts and are emptied), then each GDS
is read into the same layout, which fills the macro cells by name.  Errors (exit 1):
  * a sub-cell name of one GDS that another GDS (or the DEF's own cells) already defines: KLayout
    would silently join different geometry under one name (issue 8: sub-cells must be unique);
  * a cell of the block left empty (a LEF macro without GDS), or an orphan cell.
Run with /opt/eda/bin/python (klayout.db).
"""
import argparse, os, sys
import klayout.db as db


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--def', dest='deff', required=True)
    ap.add_argument('--top', required=True)
    ap.add_argument('--out', required=True)
    ap.add_argument('--tech-lyt', required=True)
    ap.add_argument('--map', required=True)
    ap.add_argument('--lef', action='append', required=True)
    ap.add_argument('--gds', action='append', required=True)
    a = ap.parse_args()
    tech = db.Technology()
    tech.load(a.tech_lyt)
    opt = tech.load_layout_options
    cfg = opt.lefdef_config
    cfg.map_file = os.path.abspath(a.map)
    cfg.lef_files = [os.path.abspath(p) for p in a.lef]
    cfg.read_lef_with_def = False
    opt.lefdef_config = cfg
    ly = db.Layout()
    ly.read(a.deff, opt)
    top = ly.cell(a.top)
    if top is None:
        sys.exit('merge.py: %s has no top cell %s' % (a.deff, a.top))
    macros = set()
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index() and not c.name.startswith('VIA_') and not c.name.endswith('_DEF_FILL'):
            macros.add(c.name)
            c.clear()
    errors = []
    owner = {c.name: a.deff for c in ly.each_cell()}
    for g in a.gds:
        src = db.Layout()
        src.read(g)
        for c in src.each_cell():
            if c.name in owner and c.name not in macros:
                errors.append('%s: cell %s is also defined by %s: merging would join different geometry '
                              'under one name' % (g, c.name, owner[c.name]))
            elif c.name in owner and c.name in macros and owner[c.name] != a.deff:
                errors.append('%s: macro %s is also drawn by %s' % (g, c.name, owner[c.name]))
        for c in src.each_cell():
            owner[c.name] = g
        ly.read(g)
    out = db.Layout()
    out.dbu = ly.dbu
    t = out.create_cell(a.top)
    t.copy_tree(ly.cell(a.top))
    for c in out.each_cell():
        if c.is_empty() and c.name != a.top:
            errors.append('cell %s of the block is empty (a LEF macro without GDS)' % c.name)
        if c.name != a.top and c.parent_cells() == 0:
            errors.append('orphan cell %s' % c.name)
    out.write(a.out)
    for e in errors:
        print('merge.py: ERROR ' + e)
    print('merge %s: DEF %s + %d GDS -> %s (%d cells)%s' % (a.top, a.deff, len(a.gds), a.out, out.cells(),
          '' if not errors else ': %d error(s)' % len(errors)))
    return 1 if errors else 0


if __name__ == '__main__':
    sys.exit(main())
