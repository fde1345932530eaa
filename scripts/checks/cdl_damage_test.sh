#!/bin/bash
# One damage test of a hand CDL (issue 30): make the damaged copy with cdlref.py, run what must judge it.
# Exit 0 only if the verdict is the expected one; prints it.
#   cdl_damage_test.sh ITEM CELL GDS CDL SYM OUTDIR
# ITEM: size-mos-w | size-mos-l | size-res | size-npn   (LVS must fail, on the sized device)
#       size-inside                                      (LVS must pass)
#       ports-P-Q    P and Q exchanged in the .SUBCKT line (the LVS of the reference cdlref.py makes must fail, on
#                    them, and cdlref.py order must refuse the copy)
#       order-P-Q    the same, judged by cdlref.py order alone (no LVS run; for ports the circuit is symmetric in)
#       vports-P-Q   P and Q exchanged in the Verilog model's module header (cdlref.py order must refuse it)
set -u -o pipefail
item=$1 cell=$2 gds=$3 cdl=$4 sym=$5 out=$6
here=$(cd "$(dirname "$0")" && pwd)
py=${KIT_PYTHON:-/opt/eda/bin/python}
rulegrid=${RULEGRID:-build/tool/rulegrid}
rm -rf "$out"; mkdir -p "$out/tmp"
export TMPDIR=$(cd "$out/tmp" && pwd)
verilog=$(dirname "$sym")/$cell.v
dcdl=$out/$cell.cdl

# order_refuses WHAT ARGS..: cdlref.py order must refuse (exit 1) with a FAIL line naming WHAT
order_refuses() {
    local what=$1; shift
    if "$py" "$here/cdlref.py" order --cell "$cell" --sym "$sym" --rulegrid "$rulegrid" "$@" > "$out/order.log"; then
        cat "$out/order.log"; echo "CDL DAMAGE $item on $cell: NOT CAUGHT (cdlref.py order accepted it)"; exit 1
    fi
    grep -q "FAIL port order .*$what" "$out/order.log" || {
        cat "$out/order.log"; echo "CDL DAMAGE $item on $cell: cdlref.py order refused it for another reason"; exit 1; }
    sed 's/^/    /' "$out/order.log"
}

swap_cdl() {
    "$py" "$here/cdlref.py" damage --kind ports --swap "$1:$2" --cell "$cell" --cdl "$cdl" --out "$dcdl" || {
        echo "CDL DAMAGE $item on $cell: ERROR the damaged copy could not be made"; exit 1; }
}

case $item in
vports-*)
    IFS=- read -r _ p q <<< "$item"
    dv=$out/$cell.v
    "$py" "$here/cdlref.py" damage --kind verilog-ports --swap "$p:$q" --cell "$cell" --verilog "$verilog" --out "$dv" || {
        echo "CDL DAMAGE $item on $cell: ERROR the damaged Verilog model could not be made"; exit 1; }
    order_refuses "module $cell" --cdl "$cdl" --verilog "$dv"
    echo "CDL DAMAGE $item on $cell: CAUGHT by cdlref.py order (Verilog port order)"; exit 0 ;;
order-*)
    IFS=- read -r _ p q <<< "$item"
    swap_cdl "$p" "$q"
    order_refuses ".SUBCKT $cell" --cdl "$dcdl"
    echo "CDL DAMAGE $item on $cell: CAUGHT by cdlref.py order (.SUBCKT port order)"; exit 0 ;;
ports-*)
    IFS=- read -r _ p q <<< "$item"
    swap_cdl "$p" "$q" ;;
size-*)
    "$py" "$here/cdlref.py" damage --kind "$item" --cell "$cell" --cdl "$cdl" --out "$dcdl" || {
        echo "CDL DAMAGE $item on $cell: ERROR the damaged copy could not be made"; exit 1; } ;;
*)  echo "cdl_damage_test.sh: unknown item $item"; exit 1 ;;
esac
# The damaged hand CDL goes through the same reference as the committed one (make lvs).
"$py" "$here/cdlref.py" ref --cell "$cell" --cdl "$dcdl" --sym "$sym" --rulegrid "$rulegrid" \
    --out "$out/$cell.lvsref.cdl" || { echo "CDL DAMAGE $item on $cell: ERROR no LVS reference"; exit 1; }
"$here/lvs.py" --gds "$gds" --cdl "$out/$cell.lvsref.cdl" --top "$cell" --run-dir "$out/lvs"; rc=$?
if [ "$item" = size-inside ]; then
    if [ $rc -eq 0 ]; then echo "CDL DAMAGE $item on $cell: PASSES as it must (inside the LVS tolerance)"; exit 0; fi
    echo "CDL DAMAGE $item on $cell: LVS exit $rc, but sizes inside the tolerance must match"; exit 1
fi
if [ $rc -ne 1 ]; then echo "CDL DAMAGE $item on $cell: NOT CAUGHT (LVS exit $rc)"; exit 1; fi
"$py" "$here/cdlref.py" caught --lvsdb "$out/lvs/$cell.lvsdb" --touched "$dcdl.touched" || {
    echo "CDL DAMAGE $item on $cell: LVS failed for another reason"; exit 1; }
case $item in
ports-*) order_refuses ".SUBCKT $cell" --cdl "$dcdl"
         echo "CDL DAMAGE $item on $cell: CAUGHT by LVS and by cdlref.py order" ;;
*)       echo "CDL DAMAGE $item on $cell: CAUGHT by LVS" ;;
esac
