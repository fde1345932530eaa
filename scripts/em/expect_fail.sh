#!/bin/bash
# expect_fail.sh LOG CMD...: run a check on a damaged copy; succeed only if the check FAILS with exit 1
# (exit 0 = not caught, exit 2 = the check itself broke). Prints the first failure line it reported.
log=$1; shift
"$@" > "$log" 2>&1; rc=$?
if [ $rc -eq 1 ]; then
    echo "CAUGHT: $(grep -m1 -E '^ +(WIRE|CUTS|DEVICE|SHORT|FAIL)' "$log" | sed 's/^ *//')"; exit 0
fi
echo "NOT CAUGHT (exit $rc): $*"; cat "$log"; exit 1
