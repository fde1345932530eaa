# Judged and reported extremes on unequal inputs (issue 28)

`cases.json` is the input of `make extremes-check` (bench/char/extremes.py). Each entry names one production
function that takes a worst, least or greatest value (the macro runs' worst HBT Vce, an HBT's largest Vce over a
transient, over the runs and over the HBTs of a cell, setup/hold from a scan and the bracket of its re-simulation,
the highest passing rate of a sweep, the swing, the Liberty check's largest deviation) and its cases: unequal inputs,
run as listed and reversed, with one value just past its limit where the kit states one (an expression over the
names of build/sizing/budget.csv, e.g. `vce_limit+0.010`), and the value, verdict and element the production judge
must give. `twin` is the pair of texts exchanged in a copy of the function's source for the self-test (`max(` and
`min(`; the swing's `mean(high` and `mean(low`): with that copy in place, a case of the entry must fail. `calls`
lists the production callers that must call these functions rather than take the extreme on their own.

The shared case of the same kind on real files is `../shared/cases/c-vce1` (`make case-c-vce1`, mk/cases.mk).
