# rg_block: a small block of rulegrid CML cells and sg13g2_stdcell cells in plain OpenROAD.
# Floorplan with both sites, place, power, route; writes DEF and Verilog for the merge and the LVS.
# Everything comes from the environment (mk/block.mk sets it); ORFS's ihp-sg13g2 platform files are
# used where they lie.
#   BLOCK_VERILOG BLOCK_TOP BLOCK_OUT   netlist in, top name, output folder
#   TECH_LEF SC_LEF RG_SITE_LEF RG_LEFS tech LEF, stdcell LEF, rulegrid site LEF, rulegrid cell LEFs
#   TRACKS_TCL PDN_LAYERS               ORFS make_tracks.tcl
#   CML_SITE STD_ROWS_BELOW STD_ROWS_ABOVE CML_ROWS CORE_SITES   row plan (CORE_SITES 0: from the cells,
#   CML_ROW_FILL                        ... filling the CML rows to this fraction)
#   CORE_MARGIN                         die margin around the core (um)
#   FILL_CELLS                          stdcell fillers for the CoreSite rows
proc env {name} { return $::env($name) }
set out [env BLOCK_OUT]
file mkdir $out

read_lef [env TECH_LEF]
read_lef [env SC_LEF]
read_lef [env RG_SITE_LEF]
foreach l [env RG_LEFS] { read_lef $l }
read_verilog [env BLOCK_VERILOG]
link_design [env BLOCK_TOP]

# ---- floorplan: CoreSite rows below and above, CML rows in the middle, one row grid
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
set sh [expr {[$core_site getHeight] / double($dbu)}]
set ch [expr {[$cml_site getHeight] / double($dbu)}]
set kb [env STD_ROWS_BELOW]
set ka [env STD_ROWS_ABOVE]
set m  [env CML_ROWS]
set n  [env CORE_SITES]
set margin [env CORE_MARGIN]
# CORE_SITES 0: wide enough for the CML cells in CML_ROWS rows at CML_ROW_FILL (and the widest one)
if {$n == 0} {
  set total 0.0
  set widest 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[[$master getSite] getName] == [env CML_SITE]} {
      set w [expr {[$master getWidth] / double($dbu)}]
      set total [expr {$total + $w}]
      if {$w > $widest} { set widest $w }
    }
  }
  set need [expr {max($widest, $total / $m / [env CML_ROW_FILL])}]
  set n [expr {int(ceil($need / $sw - 1e-9))}]
  puts "block: core $n CoreSites wide for [format %.2f $total] um of CML cells in $m rows (widest [format %.2f $widest] um)"
}
set core_w [expr {$n * $sw}]
set core_h [expr {($kb + $ka) * $sh + $m * $ch}]
# the core's lower left corner on the site grid (OpenROAD snaps it there anyway)
set mx [expr {ceil($margin / $sw - 1e-9) * $sw}]
set my [expr {ceil($margin / $sh - 1e-9) * $sh}]
initialize_floorplan -die_area [list 0 0 [expr {$core_w + 2 * $mx}] [expr {$core_h + 2 * $my}]] \
    -core_area [list $mx $my [expr {$mx + $core_w}] [expr {$my + $core_h}]] \
    -site CoreSite -additional_sites [env CML_SITE]
# keep the CoreSite rows outside the CML band; put the CML rows on the same grid, the first one upright
# (VSS at its bottom edge, where the CoreSite row below has its VSS when kb is even)
if {$kb % 2 != 0} { puts "ERROR: STD_ROWS_BELOW must be even (the CML row's VSS edge meets a CoreSite row's VSS)"; exit 1 }
set core [$block getCoreArea]
set x0 [$core xMin]
set y0 [$core yMin]
set band0 [expr {$y0 + round($kb * $sh * $dbu)}]
set band1 [expr {$band0 + round($m * $ch * $dbu)}]
foreach r [$block getRows] {
  set y [lindex [$r getOrigin] 1]
  if {[[$r getSite] getName] != "CoreSite" || ($y >= $band0 && $y < $band1)} { odb::dbRow_destroy $r }
}
set ncml [expr {int(floor($core_w / ([$cml_site getWidth] / double($dbu))))}]
for {set j 0} {$j < $m} {incr j} {
  set y [expr {$band0 + round($j * $ch * $dbu)}]
  set o [expr {$j % 2 == 0 ? "R0" : "MX"}]
  odb::dbRow_create $block CML_ROW_$j $cml_site $x0 $y $o HORIZONTAL $ncml [$cml_site getWidth]
}
foreach r [$block getRows] { puts "row [$r getName] [[$r getSite] getName] [$r getOrigin] [$r getOrient]" }
source [env TRACKS_TCL]

# ---- pins, placement
place_pins -hor_layers Metal3 -ver_layers Metal2
set_thread_count 1
global_placement -density [env PLACE_DENSITY] -skip_io
detailed_placement
check_placement -verbose
# fillers for the CoreSite rows only (there are no CML fillers): the CML rows step aside meanwhile
set cml_rows {}
foreach r [$block getRows] {
  if {[[$r getSite] getName] == [env CML_SITE]} {
    lappend cml_rows [list [$r getName] [$r getOrigin] [$r getOrient] [$r getSiteCount]]
    odb::dbRow_destroy $r
  }
}
filler_placement [env FILL_CELLS]
foreach r $cml_rows {
  lassign $r name origin orient count
  odb::dbRow_create $block $name $cml_site [lindex $origin 0] [lindex $origin 1] $orient HORIZONTAL $count [$cml_site getWidth]
}
set_thread_count 2

# ---- power: Metal1 followpins on every row (both sites), TopMetal1 straps, vias down to Metal1
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins {TopMetal1}
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.2 -pitch [env STRAP_PITCH] -offset [env STRAP_OFFSET]
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
pdngen

# ---- route
set_routing_layers -signal Metal2-Metal5
global_route -allow_congestion
detailed_route -output_drc $out/route_drc.rpt -verbose 0
write_def $out/[env BLOCK_TOP].def
write_verilog $out/[env BLOCK_TOP].v
puts "block: routed [llength [$block getInsts]] instances -> $out/[env BLOCK_TOP].def"
