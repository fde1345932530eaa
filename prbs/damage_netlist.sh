#!/usr/bin/env bash
# Makes a damaged copy of a generated parallel PRBS netlist, for checking that the Icarus proof catches it.
#   damage_netlist.sh IN OUT tap K    XOR u_xK: its A input (both rails) moves to another DFF output
#   damage_netlist.sh IN OUT seed0    every DFF starts at 0 (the LFSR lock-up state)
#   damage_netlist.sh IN OUT rail K   DFF u_dK: its DN pin gets the true rail of its input (not complementary)
#   damage_netlist.sh IN OUT wire K   DFF u_dK: a wired D input (no XOR) moves to another DFF output
# Macro netlists (rulegrid prbs --macro) also:
#   damage_netlist.sh IN OUT detect K AND u_aK (all-zero detector): its B pair takes the true rail, not the complement
#   damage_netlist.sh IN OUT lanes K  MUX u_mK: its A and B pairs swapped (the wrong phase latched)
#   damage_netlist.sh IN OUT clock K  DFF u_dK: clock rails swapped (clocked on the other edge)
#   damage_netlist.sh IN OUT inject   start-up XOR u_xi: its B pair takes the flag's complement (injects a 1 always)
#   damage_netlist.sh IN OUT nostart  the start-up bypassed: the DFF fed by u_xi takes u_xi's A pair (the core's own input)
# Fails (non-zero) when the requested element does not exist or nothing changed.
set -euo pipefail
in=$1 out=$2 kind=$3 index=${4:-0}
ndff=$(sed -n 's/^  wire \[\([0-9]*\):0\] s, sn;.*/\1/p' "$in")
[ -n "$ndff" ] || { echo "damage_netlist: no 'wire [..:0] s, sn;' in $in" >&2; exit 2; }
ndff=$((ndff + 1))
awk -v kind="$kind" -v k="$index" -v n="$ndff" '
  function other(a, avoid,   b) { b = (a + 1) % n; if (b == avoid) b = (b + 1) % n; return b }
  kind == "tap" && $1 == "rg_xor2_1" && $2 == "u_x" k {
    match($0, /\.A\(s\[[0-9]+\]\)/); a = substr($0, RSTART + 5, RLENGTH - 7) + 0
    match($0, /\.B\(s\[[0-9]+\]\)/); b = substr($0, RSTART + 5, RLENGTH - 7) + 0
    c = other(a, b)
    sub(/\.A\(s\[[0-9]+\]\), \.AN\(sn\[[0-9]+\]\)/, ".A(s[" c "]), .AN(sn[" c "])")
    changed = 1
  }
  kind == "wire" && $1 == "rg_dff_1" && $3 == "u_d" k && $0 ~ /\.D\(s\[/ {
    match($0, /\.D\(s\[[0-9]+\]\)/); a = substr($0, RSTART + 5, RLENGTH - 7) + 0
    c = other(a, -1)
    sub(/\.D\(s\[[0-9]+\]\), \.DN\(sn\[[0-9]+\]\)/, ".D(s[" c "]), .DN(sn[" c "])")
    changed = 1
  }
  kind == "seed0" && $1 == "rg_dff_1" { if (gsub(/INIT\(1.b1\)/, "INIT(1\x27b0)")) changed = 1 }
  kind == "rail" && $1 == "rg_dff_1" && $3 == "u_d" k {
    match($0, /\.D\([a-z]+\[[0-9]+\]\)/); net = substr($0, RSTART + 3, RLENGTH - 4)
    sub(/\.DN\([a-z]+\[[0-9]+\]\)/, ".DN(" net ")")
    changed = 1
  }
  kind == "detect" && $1 == "rg_and2_1" && $2 == "u_a" k {
    if (match($0, /\.B\([^)]*\), \.BN\([^)]*\)/)) {
      seg = substr($0, RSTART, RLENGTH); split(seg, f, /[()]/)
      $0 = substr($0, 1, RSTART - 1) ".B(" f[4] "), .BN(" f[2] ")" substr($0, RSTART + RLENGTH); changed = 1
    }
  }
  kind == "inject" && $1 == "rg_xor2_1" && $2 == "u_xi" {
    if (match($0, /\.B\([^)]*\), \.BN\([^)]*\)/)) {
      seg = substr($0, RSTART, RLENGTH); split(seg, f, /[()]/)
      $0 = substr($0, 1, RSTART - 1) ".B(" f[4] "), .BN(" f[2] ")" substr($0, RSTART + RLENGTH); changed = 1
    }
  }
  kind == "lanes" && $1 == "rg_mux2_1" && $2 == "u_m" k {
    if (match($0, /\.A\([^)]*\), \.AN\([^)]*\), \.B\([^)]*\), \.BN\([^)]*\)/)) {
      seg = substr($0, RSTART, RLENGTH); split(seg, f, /[()]/)
      $0 = substr($0, 1, RSTART - 1) ".A(" f[6] "), .AN(" f[8] "), .B(" f[2] "), .BN(" f[4] ")" substr($0, RSTART + RLENGTH); changed = 1
    }
  }
  kind == "clock" && $1 == "rg_dff_1" && $3 == "u_d" k {
    if (match($0, /\.CK\([^)]*\), \.CKN\([^)]*\)/)) {
      seg = substr($0, RSTART, RLENGTH); split(seg, f, /[()]/)
      $0 = substr($0, 1, RSTART - 1) ".CK(" f[4] "), .CKN(" f[2] ")" substr($0, RSTART + RLENGTH); changed = 1
    }
  }
  kind == "nostart" && $1 == "rg_dff_1" && $0 ~ /\.D\(xi\), \.DN\(xin\)/ { pending = $0; next }
  kind == "nostart" && $1 == "rg_xor2_1" && $2 == "u_xi" {
    match($0, /\.A\([^)]*\), \.AN\([^)]*\)/); seg = substr($0, RSTART, RLENGTH); split(seg, f, /[()]/)
    feed_t = f[2]; feed_c = f[4]
  }
  kind == "nostart" && $1 == "endmodule" && pending != "" && feed_t != "" {
    sub(/\.D\(xi\), \.DN\(xin\)/, ".D(" feed_t "), .DN(" feed_c ")", pending); print pending; changed = 1
  }
  { print }
  END {
    if (!changed) { print "damage_netlist: nothing to damage (" kind " " k ")" > "/dev/stderr"; exit 3 } }
' "$in" > "$out.tmp"
if cmp -s "$in" "$out.tmp"; then rm -f "$out.tmp"; echo "damage_netlist: copy unchanged" >&2; exit 3; fi
mv "$out.tmp" "$out"
