#!/usr/bin/env python3
"""Diagnosis of the q = 4 macro's start-up detector from an xrun.py run with probes (--probe s0:sn0 .. s6:sn6
za0:za0n .. za5:za5n zp0:zp0n zp1:zp1n zf:zfn ck1_1:ck1_1n ck1_2:ck1_2n ck1_0:ck1_0n): per clock cycle, the core state
s0..s6 and the detector nets sampled 3 ps before the rising edge of the leaf clock that captures them (u_dp0: ck1_1,
u_dp1 and u_df: ck1_2), beside what a settled detector would hold for that state (za1 = all of s0..s2 zero,
za4 = all of s3..s6 zero, za5 = zp0 and zp1).

    detector_diag.py RUN_DIR P:N ...   (the same pairs, in the same order, as given to xrun.py --probe)
"""
import sys
sys.path.insert(0,'bench/cdl'); sys.path.insert(0,'prbs')
import cdl_bench, cellkit
d = sys.argv[1]; pairs = sys.argv[2:]
rows = cdl_bench.load_dat(d + '/probe.dat'); ts = [r[0] for r in rows]
sig = {p.split(':')[0]: [r[4*k+1]-r[4*k+3] for r in rows] for k, p in enumerate(pairs)}
def rises(name):
    v = sig[name]; out = []
    for i in range(1, len(v)):
        if v[i-1] <= 0 < v[i]:
            t = ts[i-1] + (ts[i]-ts[i-1]) * (-v[i-1])/(v[i]-v[i-1]); out.append(t)
    return out
def at(name, t): return cellkit.interp(ts, sig[name], t)
def b(name, t): return 1 if at(name, t) > 0 else 0
e0, e1, e2 = rises('ck1_0'), rises('ck1_1'), rises('ck1_2')
print('edges ck1_0', [round(x*1e12,1) for x in e0[:4]], 'ck1_1', [round(x*1e12,1) for x in e1[:4]], 'ck1_2', [round(x*1e12,1) for x in e2[:4]])
print('skew ck1_2 - ck1_1 (ps):', [round((y-x)*1e12,1) for x, y in zip(e1[:5], e2[:5])])
pre = 3e-12
print('cycle state(s0..s6) za1 settled | za4 settled | zp0 zp1 za5 settled zf | differentials (mV) at the capturing edge')
for c in range(min(len(e0), len(e1), len(e2), 30)):
    t0, t1, t2 = e0[c]-pre, e1[c]-pre, e2[c]-pre
    st = [b(f's{i}', t1) for i in range(7)]
    za1e = int(not any(st[0:3])); 
    st2 = [b(f's{i}', t2) for i in range(7)]
    za4e = int(not any(st2[3:7]))
    print(f"{c:3d}  {''.join(map(str,st))}  {b('za1',t1)} {za1e}   | {b('za4',t2)} {za4e} |  {b('zp0',t2)} {b('zp1',t2)} {b('za5',t2)} {int(b('zp0',t2) and b('zp1',t2))}  {b('zf',t2)} | za4 {at('za4',t2)*1e3:7.1f} za3 {at('za3',t2)*1e3:7.1f} za2 {at('za2',t2)*1e3:7.1f} za1@ck1_1 {at('za1',t1)*1e3:7.1f}")
