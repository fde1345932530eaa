#!/bin/bash
# openroad.sh OUTDIR: the q = 4 macro's netlist through OpenROAD as block/run_block.sh takes rg_block through it
# (bench/prbsx/openroad.tcl), the wall time bounded by OR_TIMEOUT seconds and detailed_route by DRT_END_ITER
# iterations; then, if a routed DEF came out, the merge (block/merge.py), the kit's DRC (all decks, no density)
# and LVS (deep) against a reference from the routed Verilog (block/v2cdl.py). Writes OUTDIR/summary.txt, one line
# per step, every figure with where it came from; exit 0 when every step ran (whatever its verdict: this is a
# comparison, not a gate), 1 when a step could not run.
# Environment (mk/prbsx.mk): MACRO_CDL CDL_DIR OMIT PLATFORM SITE_LEF CML_SITE RG_LEFS RG_GDS RG_CDL KIT_PYTHON
#   OR_TIMEOUT DRT_END_ITER CML_ROWS CML_ROW_FILL PLACE_DENSITY CORE_MARGIN STRAP_PITCH STRAP_OFFSET OR_TOP
set -u -o pipefail
out=$1
here=$(cd "$(dirname "$0")" && pwd)
root=$here/../..
chk=$root/scripts/checks
py=${KIT_PYTHON:-/opt/eda/bin/python}
export PDK=ihp-sg13g2
rm -rf "$out/or" "$out/drc" "$out/lvs" "$out/tmp"; mkdir -p "$out/or" "$out/tmp"
export TMPDIR=$(cd "$out/tmp" && pwd)
sum=$out/summary.txt; : > "$sum"
step() { echo "$*" | tee -a "$sum"; }
python3 "$here/cdl2v.py" --macro-cdl "$MACRO_CDL" --cdl-dir "$CDL_DIR" --omit $OMIT --out "$out/in.v" || exit 1
t0=$(date +%s)
rc=0
OR_VERILOG=$out/in.v OR_TOP=$OR_TOP OR_OUT=$out/or TECH_LEF=$PLATFORM/lef/sg13g2_tech.lef SC_LEF=$PLATFORM/lef/sg13g2_stdcell.lef \
  RG_SITE_LEF=$SITE_LEF RG_LEFS="$RG_LEFS" TRACKS_TCL=$PLATFORM/make_tracks.tcl CML_SITE=$CML_SITE \
  timeout "$OR_TIMEOUT" openroad -exit -no_init "$here/openroad.tcl" > "$out/openroad.log" 2>&1 || rc=$?
wall=$(($(date +%s) - t0))
step "openroad: exit $rc after $wall s (timeout ${OR_TIMEOUT} s; 124 = timed out) ($out/openroad.log)"
grep -E '^PRBSX-OR (core|global_route|detailed_route|done)' "$out/openroad.log" | sed 's/^PRBSX-OR /openroad: /' | tee -a "$sum"
# where detailed_route's time went: pin access (DRT-0166 then its DRT-0267 line), each iteration's violations,
# and the final wirelength / via count (the last report of the log)
awk '/DRT-0166/{pa=1} pa && /DRT-0267/{sub(/.*elapsed time = /,""); sub(/,.*/,""); print "openroad: pin access elapsed " $0; pa=0}
  /DRT-0195/{it=$0; sub(/.*Start /,"",it)} /DRT-0199/{v=$NF; sub(/\./,"",v); print "openroad: " it ": " v " violations"}' \
  "$out/openroad.log" | tee -a "$sum"
grep -E '^Total wire length = |^Total wire length on LAYER Metal|^Total number of vias' "$out/openroad.log" | tail -7 \
  | sed 's/^/openroad: /' | tee -a "$sum"
if [ ! -f "$out/or/$OR_TOP.def" ]; then
  step "openroad: no routed DEF (detailed_route did not finish): no wirelength, DRC or LVS of the OpenROAD side"
  exit 0
fi
drt=$(grep -c -E '^ *violation type' "$out/or/route_drc.rpt" 2>/dev/null || true)
step "openroad: detailed_route reports ${drt:-0} violation(s) ($out/or/route_drc.rpt)"
lefs=(); for l in ${RG_LEFS}; do lefs+=(--lef "$l"); done
cdls=(); for c in ${RG_CDL}; do cdls+=(--include-cdl "$c"); done
gds=(); for g in ${RG_GDS}; do gds+=(--gds "$g"); done
"$py" "$root/block/merge.py" --def "$out/or/$OR_TOP.def" --top "$OR_TOP" --out "$out/$OR_TOP.gds" \
    --tech-lyt "$PLATFORM/sg13g2.lyt" --map "$PLATFORM/sg13g2.map" --lef "$PLATFORM/lef/sg13g2_tech.lef" \
    --lef "$SITE_LEF" "${lefs[@]}" "${gds[@]}" > "$out/merge.log" 2>&1 \
  && step "merge: ok" || { step "merge: FAIL $(grep -m2 ERROR "$out/merge.log" | tr '\n' ' ')"; exit 1; }
"$py" "$root/block/v2cdl.py" --verilog "$out/or/$OR_TOP.v" --top "$OR_TOP" --out "$out/$OR_TOP.cdl" "${cdls[@]}" > "$out/v2cdl.log" 2>&1 \
  || { step "netlist for LVS: FAIL $(tail -1 "$out/v2cdl.log")"; exit 1; }
t1=$(date +%s)
"$chk/drc.py" --gds "$out/$OR_TOP.gds" --top "$OR_TOP" --run-dir "$out/drc" --mp "${DRC_MP:-2}" > "$out/drc.out"; rc=$?
if [ $rc -eq 0 ]; then step "DRC: clean ($(($(date +%s) - t1)) s)"; else step "DRC: $(tail -1 "$out/drc.out")"; fi
"$chk/lvs.py" --gds "$out/$OR_TOP.gds" --cdl "$out/$OR_TOP.cdl" --top "$OR_TOP" --run-dir "$out/lvs" --mode deep > "$out/lvs.out"; rc=$?
if [ $rc -eq 0 ]; then step "LVS: match"; else
  step "LVS: no match ($(head -1 "$out/lvs.out"))"
  # diagnosis: the CML cells' VB track runs along the row and abuts from cell to cell; OpenROAD's placement mixes the
  # two bias domains (VB0, VB1) in one row, which shorts them. Same reference with the VB nets joined:
  sed -E 's/\bVB[0-9]+\b/VB0/g' "$out/$OR_TOP.cdl" > "$out/$OR_TOP.vbjoined.cdl"
  "$chk/lvs.py" --gds "$out/$OR_TOP.gds" --cdl "$out/$OR_TOP.vbjoined.cdl" --top "$OR_TOP" --run-dir "$out/lvs-vbjoined" \
    --mode deep > "$out/lvs-vbjoined.out" && step "LVS diagnosis: with every VB net joined in the reference it matches: the layout shorts the bias domains (VB tracks abut in shared rows)" \
    || step "LVS diagnosis: still no match with the VB nets joined"
fi
exit 0
