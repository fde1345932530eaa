#!/bin/bash
# run_block.sh OUTDIR: the block flow, step by step; writes OUTDIR/summary.txt (one line per step) and
# exits non-zero when any step fails (OpenROAD, merge, DRC with any error, LVS without a match).
# DRC with --mp 1: the kit's runner then checks every rule table in one KLayout process (117 s on this block);
# with --mp N it starts one process per table (~35), each reading the whole layout (341 s on 2 cores).
# Environment: see mk/block.mk (BLOCK_*, PLATFORM, SITE_LEF, CML_SITE, RG_LEFS, RG_GDS, RG_CDL, row plan).
set -u -o pipefail
out=$1
here=$(cd "$(dirname "$0")" && pwd)
chk=$here/../scripts/checks
py=${KIT_PYTHON:-/opt/eda/bin/python}
export PDK=ihp-sg13g2
rm -rf "$out/or" "$out/drc" "$out/lvs" "$out/tmp"; mkdir -p "$out/or" "$out/tmp"
export TMPDIR=$(cd "$out/tmp" && pwd)
sum=$out/summary.txt; : > "$sum"
step() { echo "$*" | tee -a "$sum"; }
fail=0
cells=(); for c in ${BLOCK_CELLS}; do cells+=(--cell "$c"); done
std=(); for c in ${BLOCK_STDCELLS}; do std+=(--stdcell "$c"); done
lefs=(); for l in ${RG_LEFS}; do lefs+=(--lef "$l"); done
cdls=(); for c in ${RG_CDL}; do cdls+=(--include-cdl "$c"); done
gds=(); for g in ${RG_GDS}; do gds+=(--gds "$g"); done
t0=$(date +%s)
"$py" "$here/make_block.py" --top "$BLOCK_TOP" --out-v "$out/$BLOCK_TOP.in.v" --lef "$PLATFORM/lef/sg13g2_stdcell.lef" "${lefs[@]}" \
    --ring "$BLOCK_RING" "${cells[@]}" "${std[@]}" "${cdls[@]}" --include-cdl "$PLATFORM/cdl/sg13g2_stdcell.cdl" || { step "netlist: FAIL"; exit 1; }
BLOCK_VERILOG=$out/$BLOCK_TOP.in.v BLOCK_OUT=$out/or TECH_LEF=$PLATFORM/lef/sg13g2_tech.lef SC_LEF=$PLATFORM/lef/sg13g2_stdcell.lef \
  RG_SITE_LEF=$SITE_LEF TRACKS_TCL=$PLATFORM/make_tracks.tcl FILL_CELLS="sg13g2_fill_1 sg13g2_fill_2" \
  openroad -exit "$here/block.tcl" > "$out/openroad.log" 2>&1
rc=$?
if [ $rc -ne 0 ] || [ ! -f "$out/or/$BLOCK_TOP.def" ]; then
    step "openroad: FAIL (exit $rc): $(grep -m3 -E '^\[ERROR|^Error' "$out/openroad.log" | tr '\n' ' ')"; exit 1
fi
drt=$(grep -c -E '^ *violation type' "$out/or/route_drc.rpt" 2>/dev/null || true)
step "openroad: routed ($(($(date +%s) - t0)) s), detailed_route reports ${drt:-0} violation(s)"
"$py" "$here/merge.py" --def "$out/or/$BLOCK_TOP.def" --top "$BLOCK_TOP" --out "$out/$BLOCK_TOP.gds" \
    --tech-lyt "$PLATFORM/sg13g2.lyt" --map "$PLATFORM/sg13g2.map" --lef "$PLATFORM/lef/sg13g2_tech.lef" \
    --lef "$PLATFORM/lef/sg13g2_stdcell.lef" --lef "$SITE_LEF" "${lefs[@]}" --gds "$PLATFORM/gds/sg13g2_stdcell.gds" "${gds[@]}" \
    > "$out/merge.log" 2>&1
if [ $? -ne 0 ]; then step "merge: FAIL $(grep -m2 ERROR "$out/merge.log" | tr '\n' ' ')"; fail=1; else step "merge: ok"; fi
"$py" "$here/v2cdl.py" --verilog "$out/or/$BLOCK_TOP.v" --top "$BLOCK_TOP" --out "$out/$BLOCK_TOP.cdl" "${cdls[@]}" \
    --include-cdl "$PLATFORM/cdl/sg13g2_stdcell.cdl" > "$out/v2cdl.log" 2>&1 || { step "netlist for LVS: FAIL $(tail -1 "$out/v2cdl.log")"; exit 1; }
"$chk/drc.py" --gds "$out/$BLOCK_TOP.gds" --top "$BLOCK_TOP" --run-dir "$out/drc" --mp "${BLOCK_DRC_MP:-1}" > "$out/drc.out"; rc=$?
if [ $rc -eq 0 ]; then step "DRC: clean ($(tail -1 "$out/drc.out" | sed 's/.*(//;s/)//'))"; else step "DRC: FAIL $(tail -1 "$out/drc.out")"; fail=1; fi
"$chk/lvs.py" --gds "$out/$BLOCK_TOP.gds" --cdl "$out/$BLOCK_TOP.cdl" --top "$BLOCK_TOP" --run-dir "$out/lvs" --mode deep > "$out/lvs.out"; rc=$?
if [ $rc -eq 0 ]; then step "LVS: match"; else step "LVS: FAIL $(head -1 "$out/lvs.out")"; fail=1; fi
step "block $BLOCK_TOP: $([ $fail -eq 0 ] && echo PASS || echo FAIL) ($(($(date +%s) - t0)) s)"
exit $fail
