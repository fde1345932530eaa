#!/usr/bin/env bash
# Parasitic extraction of one cell with klayout-pex (kpex), 2.5D engine, CC mode (coupling capacitances).
#   scripts/pex/pex.sh KPEX GDS CELL CDL OUT_SPICE [THREADS]
# Writes OUT_SPICE (the kpex netlist, one .SUBCKT named CELL) and OUT_SPICE with .log instead of .spice.
# RC mode is not used: it stops on any cell holding an npn13G2 in this kit (docs/extraction.md).
set -euo pipefail
kpex=$1 gds=$2 cell=$3 cdl=$4 out=$5 threads=${6:-2}
work=$(dirname "$out")/pex
log=${out%.spice}.log
rm -rf "$work"; mkdir -p "$work/tmp"
if ! TMPDIR=$(cd "$work/tmp" && pwd) "$kpex" extract --pdk ihp-sg13g2 --gds "$gds" --cell "$cell" \
    --schematic "$cdl" --2.5D --mode CC --out-dir "$work" --threads "$threads" > "$log" 2>&1; then
  tail -30 "$log"; echo "pex: kpex failed on $cell (log: $log)"; exit 1
fi
net=$(ls "$work"/*/"${cell}"_k25d_pex_netlist.spice 2>/dev/null | head -1 || true)
[ -n "$net" ] && [ -s "$net" ] || { tail -30 "$log"; echo "pex: kpex wrote no 2.5D netlist for $cell"; exit 1; }
grep -qi "^\.subckt $cell " "$net" || { echo "pex: $net holds no .SUBCKT $cell"; exit 1; }
# kpex runs its own LVS runset first; it does not merge the fingers of a multi-finger nMOS (CDL W=6u ng=6 vs six
# 1 um devices) and logs "Netlists don't match" for a cell that the kit LVS (make lvs) matches. That check is the
# LVS gate; here the extracted subcircuit must carry every pin of the CDL.
pins=$(awk -v c="$cell" 'toupper($1)==".SUBCKT" && $2==c {for(i=3;i<=NF;i++) print $i}' "$cdl")
ports=" $(awk -v c="$cell" 'toupper($1)==".SUBCKT" && $2==c {for(i=3;i<=NF;i++) printf "%s ", $i}' "$net")"
# A pin that no device of the CDL touches (a feed-through such as the VB track of rg_term50_1) is not exported
# by kpex; it is added to the port list (its extracted capacitors are kept). Any other missing pin fails.
used=$(awk -v c="$cell" 'toupper($1)==".SUBCKT" && $2==c {ins=1; next} toupper($1)==".ENDS" {ins=0}
  ins && $1 !~ /^\*/ {for(i=2;i<=NF;i++) if ($i !~ /=/) print $i}' "$cdl" | sort -u)
add=""
for p in $pins; do
  case "$ports" in *" $p "*) continue;; esac
  if echo "$used" | grep -qx "$p"; then echo "pex: extracted $cell lacks pin $p (ports:$ports)"; exit 1; fi
  add="$add $p"
done
if [ -n "$add" ]; then
  awk -v c="$cell" -v add="$add" 'toupper($1)==".SUBCKT" && $2==c {print $0 add; next} {print}' "$net" > "$out"
  echo "pex: $cell: feed-through pin(s)$add (no device in the CDL) added to the extracted port list"
else
  cp "$net" "$out"
fi
echo "pex: $cell -> $out ($(grep -c '^C' "$out") capacitors, $(grep -c '^X' "$out") devices)"
