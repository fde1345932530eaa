#!/usr/bin/env bash
# Runs the Icarus proof of a PRBS macro (prbs/tb_macro.v) from the cells' own Verilog models.
#   run_macro_proof.sh NETLIST PARAMS_DIR LOG [CELLS_DIR [REFERENCE]]
# PARAMS_DIR holds tb_macro_params.vh; CELLS_DIR (default cells) holds <cell>/<cell>.v; REFERENCE defaults to
# prbs/ref_lfsr.v. The models include cells/common/cml_models.vh (CELLS_DIR/common first, then the repo's). Exit 0 only when the log's "PRBS-MACRO-SIM PASS" line is there and no check printed FAIL.
set -euo pipefail
netlist=$1 params=$2 log=$3 cells=${4:-cells} reference=${5:-prbs/ref_lfsr.v}
here=$(cd "$(dirname "$0")/.." && pwd)
models=()
for c in rg_dff_1 rg_xor2_1 rg_and2_1 rg_mux2_1 rg_bufclk_1 rg_bufo50_1; do
  f=$cells/$c/$c.v
  [ -f "$f" ] || { echo "run_macro_proof: missing Verilog model $f (the macro uses $c)" | tee "$log" >&2; exit 2; }
  models+=("$f")
done
sim=$log.vvp
iverilog -g2012 -Wall -Wno-timescale -o "$sim" -I "$params" -I "$here/prbs" -I "$cells/common" -I "$here/cells/common" "$here/prbs/tb_macro.v" "$reference" "${models[@]}" \
  "$netlist" >"$log" 2>&1
vvp -n "$sim" >>"$log" 2>&1
! grep -q '^FAIL' "$log" && grep -q '^PRBS-MACRO-SIM PASS' "$log"
