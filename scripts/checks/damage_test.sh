#!/bin/bash
# One damage test: make the damaged copy with damage.py, run the check(s) that must catch it.
# Exit 0 only if the damage IS caught; prints which check caught it.
#   damage_test.sh KIND CELL GDS CDL ACCESS OUTDIR [damage.py args...]
set -u -o pipefail
kind=$1 cell=$2 gds=$3 cdl=$4 access=$5 out=$6; shift 6
here=$(cd "$(dirname "$0")" && pwd)
py=${KIT_PYTHON:-/opt/eda/bin/python}
rm -rf "$out"; mkdir -p "$out/tmp"
export TMPDIR=$(cd "$out/tmp" && pwd)
dgds=$out/$cell.gds
desc=$(dirname "$(dirname "$here")")/cells/$cell/$cell.desc
if ! "$py" "$here/damage.py" --kind "$kind" --gds "$gds" --cell "$cell" --access "$access" --out "$dgds" --desc "$desc" "$@"; then
    echo "DAMAGE $kind on $cell: ERROR the damaged copy could not be made"; exit 1
fi
caught=() missed=()
lvs() {
    "$here/lvs.py" --gds "$dgds" --cdl "$cdl" --top "$cell" --run-dir "$out/lvs"; local rc=$?
    if [ $rc -eq 1 ]; then caught+=(LVS); else missed+=("LVS(exit $rc)"); fi
}
case $kind in
spacing)
    "$here/drc.py" --gds "$dgds" --top "$cell" --run-dir "$out/drc" --mp "${DRC_MP:-2}"; rc=$?
    if [ $rc -eq 1 ]; then
        for r in M1.b M2.b; do
            if grep -q "^$r " "$out/drc/summary.txt"; then caught+=("DRC:$r"); else missed+=("DRC:$r"); fi
        done
    else missed+=("DRC(exit $rc)"); fi ;;
vbtrack)
    if "$py" "$here/check_template.py" --gds "$dgds" --cell "$cell" --access "$access" ${TEMPLATE_ARGS:-} > "$out/template.log"; then
        missed+=(template)
    else caught+=(template); grep FAIL "$out/template.log" | sed 's/^/    /'; fi
    # A cell whose CDL has no device on VB (a feed-through track, e.g. rg_latch_1) gives LVS nothing to
    # compare on that net: there the template check alone must catch it (and the block's LVS the short).
    if awk 'toupper($1) !~ /^[*.+]/ { for (i = 2; i <= NF; i++) if ($i == "VB") f = 1 } END { exit !f }' "$cdl"; then lvs
    else echo "    LVS not asked: VB is a feed-through (no device on VB in $cdl)"; fi ;;
*)  lvs ;;
esac
if [ ${#missed[@]} -eq 0 ] && [ ${#caught[@]} -gt 0 ]; then
    echo "DAMAGE $kind on $cell: CAUGHT by ${caught[*]}"; exit 0
fi
echo "DAMAGE $kind on $cell: NOT CAUGHT by ${missed[*]} (caught by: ${caught[*]:-none})"; exit 1
