#!/usr/bin/env python3
"""Run the kit's KLayout LVS (run_lvs.py) and decide on its log (it exits 0 on a mismatch).

  lvs.py --gds G --cdl N --top T --run-dir D [--mode flat|deep]

Exit 0: netlists match (PASS, no FAIL/ERROR/"don't match" line).  Exit 1: mismatch.
Exit 2: the run gave no verdict (tool error).  The log is D.log; the run directory is wiped first.
"""
import argparse, os, re, shutil, subprocess, sys, time

def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--gds', required=True)
    ap.add_argument('--cdl', required=True)
    ap.add_argument('--top', required=True)
    ap.add_argument('--run-dir', required=True)
    ap.add_argument('--mode', default='flat', choices=['flat', 'deep'])
    ap.add_argument('--python', default=os.environ.get('KIT_PYTHON', '/opt/eda/bin/python'))
    a = ap.parse_args()
    if os.environ.get('PDK', 'ihp-sg13g2') != 'ihp-sg13g2':
        sys.exit('lvs.py: PDK must be ihp-sg13g2')
    runner = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                          'ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py')
    run_dir = os.path.abspath(a.run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)    # the runner's summary quotes old logs in the run dir
    os.makedirs(run_dir)
    log = run_dir + '.log'
    cmd = [a.python, runner, '--layout=' + os.path.abspath(a.gds), '--netlist=' + os.path.abspath(a.cdl),
           '--topcell=' + a.top, '--run_dir=' + run_dir, '--run_mode=' + a.mode]
    t0 = time.time()
    with open(log, 'w') as f:
        f.write(' '.join(cmd) + '\n'); f.flush()
        rc = subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT)
    dt = time.time() - t0
    text = open(log, errors='replace').read()
    tag = 'LVS %s (%s vs %s)' % (a.top, os.path.relpath(a.gds), os.path.relpath(a.cdl))
    match = 'Netlists match' in text
    passed = re.search(r'Status\s*\|\s*PASS', text) is not None
    bad = [l.strip() for l in text.splitlines()
           if "don't match" in l or re.search(r'Status\s*\|\s*FAIL', l)
           or re.search(r'\bERROR\b', l)]
    if match and passed and not bad and rc == 0:
        print('%s: MATCH (%.0f s)' % (tag, dt)); return 0
    if bad and (match or passed or "don't match" in text or re.search(r'Status\s*\|\s*FAIL', text)):
        print('%s: FAIL netlists do not match (runner exit %d, %.0f s), see %s' % (tag, rc, dt, log))
        for l in bad[:6]:
            print('    ' + l[-150:])
        return 1
    print('%s: ERROR no verdict in the log (runner exit %d), see %s' % (tag, rc, log))
    for l in (bad or text.splitlines()[-5:])[:6]:
        print('    ' + l[-150:])
    return 2

if __name__ == '__main__':
    sys.exit(main())
