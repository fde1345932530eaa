# The q = 4 PRBS macro's netlist placed and routed by plain OpenROAD, the way block/block.tcl builds rg_block
# (issue 13 item 5, the side-by-side with rulegrid's own placer and router). Rows of the CML site only (the
# macro has no CMOS cells), pins on Metal2/Metal3, global placement, Metal1 followpins + TopMetal1 straps,
# global_route, then detailed_route bounded by DRT_END_ITER iterations (the caller also bounds the wall time).
# Environment:
#   OR_VERILOG OR_TOP OR_OUT            netlist (bench/prbsx/cdl2v.py), top, output folder
#   TECH_LEF SC_LEF RG_SITE_LEF RG_LEFS tech LEF, stdcell LEF (CoreSite), rulegrid site LEF, cell LEFs
#   TRACKS_TCL CML_SITE CML_ROWS CML_ROW_FILL CORE_MARGIN PLACE_DENSITY STRAP_PITCH STRAP_OFFSET DRT_END_ITER
proc env {name} { return $::env($name) }
proc stamp {what} { puts "PRBSX-OR [format %.1f [expr {[clock milliseconds] / 1000.0}]] $what" }
set out [env OR_OUT]
file mkdir $out
read_lef [env TECH_LEF]
read_lef [env SC_LEF]
read_lef [env RG_SITE_LEF]
foreach l [env RG_LEFS] { read_lef $l }
read_verilog [env OR_VERILOG]
link_design [env OR_TOP]
stamp start

set db [ord::get_db]
set block [ord::get_db_block]
set dbu [$block getDefUnits]
proc find_site {db name} {
  foreach lib [$db getLibs] {
    set s [$lib findSite $name]
    if {$s != "NULL"} { return $s }
  }
  puts "ERROR: no site $name in the LEFs read"; exit 1
}
set core_site [find_site $db CoreSite]
set cml_site [find_site $db [env CML_SITE]]
set sw [expr {[$core_site getWidth] / double($dbu)}]
set ch [expr {[$cml_site getHeight] / double($dbu)}]
set m [env CML_ROWS]
set total 0.0
set widest 0.0
foreach inst [$block getInsts] {
  set w [expr {[[$inst getMaster] getWidth] / double($dbu)}]
  set total [expr {$total + $w}]
  if {$w > $widest} { set widest $w }
}
set need [expr {max($widest, $total / $m / [env CML_ROW_FILL])}]
set n [expr {int(ceil($need / $sw - 1e-9))}]
set core_w [expr {$n * $sw}]
set core_h [expr {$m * $ch}]
set margin [env CORE_MARGIN]
set mx [expr {ceil($margin / $sw - 1e-9) * $sw}]
set my [expr {ceil($margin / $ch - 1e-9) * $ch}]
puts "PRBSX-OR core [format %.2f $core_w] x [format %.2f $core_h] um: [format %.2f $total] um of cells in $m rows (fill [env CML_ROW_FILL])"
initialize_floorplan -die_area [list 0 0 [expr {$core_w + 2 * $mx}] [expr {$core_h + 2 * $my}]] \
    -core_area [list $mx $my [expr {$mx + $core_w}] [expr {$my + $core_h}]] \
    -site CoreSite -additional_sites [env CML_SITE]
set core [$block getCoreArea]
set x0 [$core xMin]
set y0 [$core yMin]
foreach r [$block getRows] { odb::dbRow_destroy $r }
set ncml [expr {int(floor($core_w / ([$cml_site getWidth] / double($dbu))))}]
for {set j 0} {$j < $m} {incr j} {
  set y [expr {$y0 + round($j * $ch * $dbu)}]
  set o [expr {$j % 2 == 0 ? "R0" : "MX"}]
  odb::dbRow_create $block CML_ROW_$j $cml_site $x0 $y $o HORIZONTAL $ncml [$cml_site getWidth]
}
source [env TRACKS_TCL]

place_pins -hor_layers Metal3 -ver_layers Metal2
set_thread_count 1
global_placement -density [env PLACE_DENSITY] -skip_io
detailed_placement
check_placement -verbose
set_thread_count 2
stamp placed

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins {TopMetal1}
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.2 -pitch [env STRAP_PITCH] -offset [env STRAP_OFFSET]
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
pdngen
stamp power
write_def $out/placed.def

set_routing_layers -signal Metal2-Metal5
set t0 [clock milliseconds]
global_route -allow_congestion
set t1 [clock milliseconds]
puts "PRBSX-OR global_route [expr {($t1 - $t0) / 1000.0}] s"
stamp global_routed
detailed_route -output_drc $out/route_drc.rpt -verbose 1 -droute_end_iter [env DRT_END_ITER]
set t2 [clock milliseconds]
puts "PRBSX-OR detailed_route [expr {($t2 - $t1) / 1000.0}] s (end iteration [env DRT_END_ITER])"
write_def $out/[env OR_TOP].def
write_verilog $out/[env OR_TOP].v
puts "PRBSX-OR done: [llength [$block getInsts]] instances, die [format %.2f [expr {($core_w + 2 * $mx)}]] x [format %.2f [expr {($core_h + 2 * $my)}]] um"
