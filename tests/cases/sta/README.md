# sta-check's reader of OpenSTA logs

`sta_typ.log`: the OpenSTA log of `make sta-check` (build/sta/sta_typ.log, main of 17 Dec 2026): two max reports
(path groups ck and ckn, data arrival 31.33 ps each) followed by two min reports (10.74 ps each). `sta-check` runs
`sta_check.py --selftest tests/cases/sta/sta_typ.log 31.33 10.74`: the printed (max, min) pair must be read from
the reports' own "Path Type:" lines, also with the reports in reverse order (issue 22: the pair was taken from the
first two "data arrival time" lines, which both belong to the first max report).
