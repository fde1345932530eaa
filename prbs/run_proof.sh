#!/usr/bin/env bash
# Runs the Icarus proof (prbs/tb_prbs.v) on one netlist.
#   run_proof.sh NETLIST PARAMS_DIR LOG [REFERENCE]
# PARAMS_DIR holds tb_params.vh; REFERENCE defaults to prbs/ref_lfsr.v. The log gets the simulator
# output; exit status 0 only when the last "PRBS-SIM" line says PASS and no check printed FAIL.
set -euo pipefail
netlist=$1 params=$2 log=$3 reference=${4:-prbs/ref_lfsr.v}
here=$(cd "$(dirname "$0")/.." && pwd)
sim=$log.vvp
iverilog -g2012 -Wall -Wno-timescale -o "$sim" -I "$params" -I "$here/prbs" "$here/prbs/tb_prbs.v" "$reference" \
  "$here/cells/rg_dff_1/rg_dff_1.v" "$here/cells/rg_xor2_1/rg_xor2_1.v" "$netlist" >"$log" 2>&1
vvp -n "$sim" >>"$log" 2>&1
! grep -q '^FAIL' "$log" && grep -q '^PRBS-SIM PASS' "$log"
