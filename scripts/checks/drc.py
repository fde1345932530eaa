#!/usr/bin/env python3
"""Run the kit's KLayout DRC (run_drc.py, all rule decks, extra rules included) on one cell
and decide on BOTH the exit codes and the result databases.

  drc.py --gds G --top T --run-dir D [--mp 2]

Two runs of the kit's runner, together every deck of its default run: the rule tables in its default deep mode
(--disable_extra_rules), and the extra-rule (maximal) deck in flat mode (--no_feol --no_beol --no_offgrid --no_angle
leave it the forbidden and pin tables, which so run twice). The maximal deck's latch-up rules size their layers in
29 steps, which deep mode does per cell context: on CI's first DRC sheet it took 337 s deep and 148 s flat (issue
26). D/main and D/extra are the two run directories; their databases are copied to D/main_full.lyrdb and
D/extra_full.lyrdb (the sheet judge reads D/*.lyrdb).
Writes D/summary.txt (rule -> count) and D.log (both runners' logs).
Exit 0: clean (both runners exit 0 and zero items).  Exit 1: violations.  Exit 2: a run itself failed
(no result database, extra-rule deck missing, or exit code and item count disagree).
"""
import argparse, glob, os, shutil, subprocess, sys, time
import xml.etree.ElementTree as ET

def kit():
    root = os.environ.get('PDK_ROOT', '/opt/pdk')
    pdk = os.environ.get('PDK', 'ihp-sg13g2')
    if pdk != 'ihp-sg13g2':
        sys.exit('drc.py: PDK must be ihp-sg13g2 (got %s)' % pdk)
    return os.path.join(root, pdk, 'libs.tech/klayout/tech/drc/run_drc.py')

def count_items(lyrdb):
    root = ET.parse(lyrdb).getroot()
    counts = {}
    for it in root.findall('./items/item'):
        cat = (it.findtext('category') or '?').strip().strip("'")
        counts[cat] = counts.get(cat, 0) + 1
    return counts

def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--gds', required=True)
    ap.add_argument('--top', required=True)
    ap.add_argument('--run-dir', required=True)
    ap.add_argument('--mp', default='2')
    ap.add_argument('--python', default=os.environ.get('KIT_PYTHON', '/opt/eda/bin/python'))
    a = ap.parse_args()
    run_dir = os.path.abspath(a.run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)       # never read a stale database
    os.makedirs(run_dir)
    log = run_dir + '.log'
    base = [a.python, kit(), '--path=' + os.path.abspath(a.gds), '--topcell=' + a.top, '--no_density',
            '--mp=' + str(a.mp)]
    runs = (('main', ['--run_mode=deep', '--disable_extra_rules']),
            ('extra', ['--run_mode=flat', '--no_feol', '--no_beol', '--no_offgrid', '--no_angle']))
    t0 = time.time()
    rc = 0
    tag = 'DRC %s (%s)' % (a.top, os.path.relpath(a.gds))
    dbs = []
    with open(log, 'w') as f:
        for name, opts in runs:
            sub = os.path.join(run_dir, name)
            os.makedirs(sub)
            cmd = base + ['--run_dir=' + sub] + opts
            f.write(' '.join(cmd) + '\n'); f.flush()
            rc = max(rc, subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT))
            found = glob.glob(os.path.join(sub, '*_full.lyrdb')) or glob.glob(os.path.join(sub, '*.lyrdb'))
            if not found:
                print('%s: ERROR no result database of the %s run (runner exit %d), see %s' % (tag, name, rc, log))
                return 2
            for k, db in enumerate(sorted(found)):
                dst = os.path.join(run_dir, '%s%s_full.lyrdb' % (name, '_%d' % k if k else ''))
                shutil.copy(db, dst)
                dbs.append(dst)
    dt = time.time() - t0
    if not glob.glob(os.path.join(run_dir, 'extra', '*sg13g2_maximal*')):
        print('%s: ERROR the extra-rule (maximal) deck did not run, see %s' % (tag, log)); return 2
    counts = {}
    for db in dbs:
        for k, v in count_items(db).items():
            counts[k] = counts.get(k, 0) + v
    total = sum(counts.values())
    with open(os.path.join(run_dir, 'summary.txt'), 'w') as f:
        f.write('# %s  runner exit %d  %d item(s)  %.0f s\n' % (tag, rc, total, dt))
        for k in sorted(counts):
            f.write('%s %d\n' % (k, counts[k]))
    if rc == 0 and total == 0:
        print('%s: CLEAN (0 items, %.0f s)' % (tag, dt)); return 0
    if rc != 0 and total > 0:
        print('%s: FAIL %d violation(s): %s (%.0f s; %s)' % (tag, total,
              ', '.join('%s=%d' % kv for kv in sorted(counts.items())), dt,
              os.path.join(run_dir, 'summary.txt')))
        return 1
    print('%s: ERROR runner exit %d but %d item(s) in the database, see %s' % (tag, rc, total, log))
    return 2

if __name__ == '__main__':
    sys.exit(main())
