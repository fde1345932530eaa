# The placed PRBS macro (rulegrid prbs --macro --place: DEF) routed by plain OpenROAD, for the side-by-side with
# rulegrid's own macro router (issue 13, item 5). Signal nets only (no power grid yet), Metal2-Metal5.
# Environment: TECH_LEF SITE_LEF RG_LEFS (cell LEFs) MACRO_DEF TRACKS_TCL OUT (folder)
proc env {name} { return $::env($name) }
set out [env OUT]
file mkdir $out
read_lef [env TECH_LEF]
read_lef [env SITE_LEF]
foreach l [env RG_LEFS] { read_lef $l }
read_def [env MACRO_DEF]
source [env TRACKS_TCL]
set_thread_count 2
set_routing_layers -signal Metal2-Metal5
set t0 [clock milliseconds]
global_route -allow_congestion
set t1 [clock milliseconds]
detailed_route -output_drc $out/route_drc.rpt -verbose 0
set t2 [clock milliseconds]
write_def $out/routed.def
puts "OPENROAD-ROUTE global_route [expr {($t1 - $t0) / 1000.0}] s, detailed_route [expr {($t2 - $t1) / 1000.0}] s"
