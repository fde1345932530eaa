#!/usr/bin/env python3
"""Run the kit's KLayout DRC (run_drc.py, all rule decks, extra rules included) on one cell
and decide on BOTH the exit code and the result database.

  drc.py --gds G --top T --run-dir D [--mp 2]

Writes D/summary.txt (rule -> count) and D.log (the runner's log).
Exit 0: clean (runner exit 0 and zero items).  Exit 1: violations.  Exit 2: the run itself failed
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
    cmd = [a.python, kit(), '--path=' + os.path.abspath(a.gds), '--topcell=' + a.top,
           '--run_dir=' + run_dir, '--no_density', '--mp=' + str(a.mp)]
    t0 = time.time()
    with open(log, 'w') as f:
        f.write(' '.join(cmd) + '\n'); f.flush()
        rc = subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT)
    dt = time.time() - t0
    tag = 'DRC %s (%s)' % (a.top, os.path.relpath(a.gds))
    dbs = glob.glob(os.path.join(run_dir, '*_full.lyrdb')) or glob.glob(os.path.join(run_dir, '*.lyrdb'))
    if not dbs:
        print('%s: ERROR no result database (runner exit %d), see %s' % (tag, rc, log)); return 2
    if not glob.glob(os.path.join(run_dir, '*sg13g2_maximal*')):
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
