# kf_block place and route: a plain OpenROAD script, run by block/flow.py (`make block`).
# Inputs from the environment:
#   KF_TLEF KF_KITLEF KF_LEF   tech LEF, kit cell LEF, library LEF (with SITE kanaryflop_dh)
#   KF_LIBS                    Liberty files (tt) for timing-aware steps, space separated (may be empty)
#   KF_NETLIST KF_TOP KF_OUT   gate-level netlist, top module, output directory
#   KF_UTIL                    target core utilisation (0..1)
#   KF_TAP_PITCH               tap-to-tap distance in a row (um, a multiple of 0.46)
#   KF_RCX                     OpenRCX rules file for extraction (may be empty)
# The flow never resizes, buffers or removes cells: the routed netlist is the generated one
# (shared/notes/openroad-double-height.md: the resizer removed custom cells).

set_thread_count 1
set out $::env(KF_OUT)
set top $::env(KF_TOP)
set dh_site kanaryflop_dh
set tap_master sky130_fd_sc_hd__tapvpwrvgnd_1
set fills {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}

proc stamp {what} {
  global t0
  puts [format "KF_STEP %-22s %7.2f s" $what [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
set t0 [clock milliseconds]

read_lef $::env(KF_TLEF)
read_lef $::env(KF_KITLEF)
read_lef $::env(KF_LEF)
foreach lib $::env(KF_LIBS) { read_liberty $lib }
read_verilog $::env(KF_NETLIST)
link_design $top
set block [ord::get_db_block]
set db [ord::get_db]
set dbu [$block getDefUnits]

# ---- floorplan: core area from the cell area and the target utilisation --------------------------
set cell_area 0.0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set cell_area [expr {$cell_area + [$m getWidth] * [$m getHeight] / double($dbu * $dbu)}]
}
set side [expr {sqrt($cell_area / $::env(KF_UTIL))}]
# width: a whole number of tap pitches plus one tap (evenly spaced tap columns), + 3 sites of room
# for the last met4 strap pair, which stands over the tap columns; height: a whole number of
# double-height rows (5.44 um), so the double-height rows fill the core as the single-height
# ones do, and as many as the target utilisation asks for
set tap_pitch $::env(KF_TAP_PITCH)
set npitch [expr {max(1, round(($side - 0.46) / $tap_pitch))}]
set core_w [expr {$npitch * $tap_pitch + 0.46 + 3 * 0.46}]
set core_h [expr {ceil($cell_area / $::env(KF_UTIL) / $core_w / 5.44) * 5.44}]
set mx 9.2
set my 10.88
initialize_floorplan -die_area [list 0 0 [expr {$core_w + 2 * $mx}] [expr {$core_h + 2 * $my}]] \
    -core_area [list $mx $my [expr {$mx + $core_w}] [expr {$my + $core_h}]] \
    -site unithd -additional_sites $dh_site
puts [format "KF_CORE %.3f %.3f cell_area %.3f" $core_w $core_h $cell_area]

make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
stamp floorplan

# ---- taps: the kit's tap cell at the same x in every single-height row ---------------------------
# (tapcell's checkerboard leaves 13.5 um between the taps of two neighbouring rows, narrower than
# a double-height Razor cell, which spans both rows; aligned columns leave whole gaps.)
set tapm [$db findMaster $tap_master]
set pitch [expr {round($tap_pitch * $dbu)}]
set ntap 0
foreach row [$block getRows] {
  if {[[$row getSite] getName] ne "unithd"} { continue }
  set bb [$row getBBox]
  for {set x [$bb xMin]} {$x + [$tapm getWidth] <= [$bb xMax]} {incr x $pitch} {
    set inst [odb::dbInst_create $block $tapm "TAP_[incr ntap]"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [$bb yMin]
    $inst setPlacementStatus FIRM
  }
}
puts "KF_TAPS $ntap"
stamp taps

# ---- power grid ----------------------------------------------------------------------------------
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

# pdngen draws some followpin rails on the wrong net while double-height rows exist
# (shared/notes/openroad-double-height.md): take those rows out, build the grid, put them back.
set saved {}
# KF_PDN_WITH_DH_ROWS=1 skips the workaround (only to show that the rail check sees the trap)
set with_dh [expr {[info exists ::env(KF_PDN_WITH_DH_ROWS)] && $::env(KF_PDN_WITH_DH_ROWS)}]
foreach row [$block getRows] {
  if {!$with_dh && [[$row getSite] getName] eq $dh_site} {
    lappend saved [list [$row getName] [$row getSite] {*}[$row getOrigin] [$row getOrient] \
        [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
  }
}
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins {met4 met5}
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
# met4 straps over the tap columns (VPWR and VGND alternate, one tap pitch apart): their via
# stacks down to the met1 rails then stand where only taps and kit cells are (see the rows below)
set strap_w 1.6
set strap_off [expr {$tap_pitch + 0.23}]   ;# the strap centre line (pdngen offset)
add_pdn_stripe -grid grid -layer met4 -width $strap_w -pitch [expr {2 * $tap_pitch}] -offset $strap_off
add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 27.2 -offset 5.0
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen

# The double-height rows come back in segments that keep clear of the met4 straps' via stacks
# (met1 to met4 through via1/met2/via2/met3 on every rail): the library's cells have met2 and
# via1 of their own, which a via stack above them would short (a kit cell has none).
set keep [expr {round(0.3 * $dbu)}]
set straps {}
foreach netname {VPWR VGND} {
  foreach sw [[$block findNet $netname] getSWires] {
    foreach w [$sw getWires] {
      if {![$w isVia] && [[$w getTechLayer] getName] eq "met4"} {
        lappend straps [list [expr {[$w xMin] - $keep}] [expr {[$w xMax] + $keep}]]
      }
    }
  }
}
set straps [lsort -integer -index 0 -unique $straps]
set nseg 0
foreach r $saved {
  lassign $r name site x y orient dir count spacing
  set sw [$site getWidth]
  set xend [expr {$x + $count * $sw}]
  set segs {}
  set cur $x
  foreach st $straps {
    lassign $st a b
    if {$b <= $cur || $a >= $xend} { continue }
    # last whole site ending at or before a; first site start at or after b
    set e [expr {$x + (($a - $x) / $sw) * $sw}]
    if {$e > $cur} { lappend segs [list $cur $e] }
    set cur [expr {$x + (($b - $x + $sw - 1) / $sw) * $sw}]
  }
  if {$cur < $xend} { lappend segs [list $cur $xend] }
  set k 0
  foreach sg $segs {
    lassign $sg a b
    set n [expr {($b - $a) / $sw}]
    if {$n <= 0} { continue }
    odb::dbRow_create $block "${name}_$k" $site $a $y $orient $dir $n $spacing
    incr k
    incr nseg
  }
}
puts "KF_DH_SEGMENTS $nseg straps [llength $straps]"
puts "KF_DH_ROWS [llength $saved]"
stamp pdn

# ---- placement -----------------------------------------------------------------------------------
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 5 -min_distance 2
global_placement -density $::env(KF_UTIL) -pad_left 1 -pad_right 1
stamp global_placement
detailed_placement
optimize_mirroring
check_placement -verbose
filler_placement $fills
check_placement -verbose
stamp detailed_placement
if {[info exists ::env(KF_STOP_AFTER)] && $::env(KF_STOP_AFTER) eq "place"} {
  write_db $out/$top.odb
  exit
}

# ---- routing -------------------------------------------------------------------------------------
set_routing_layers -signal met1-met5
set_global_routing_layer_adjustment met1-met5 0.2
global_route -verbose
stamp global_route
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter $::env(KF_DRT_ITERS) -verbose 1
stamp detailed_route
set ndrc 0
if {[file exists $out/route_drc.rpt]} {
  set f [open $out/route_drc.rpt]
  foreach line [split [read $f] "\n"] { if {[string match "violation type*" $line]} { incr ndrc } }
  close $f
}
puts "KF_ROUTE_DRC $ndrc"

# ---- outputs -------------------------------------------------------------------------------------
write_def $out/$top.def
write_db $out/$top.odb
write_verilog $out/$top.routed.v
write_verilog -include_pwr_gnd $out/$top.routed.pwr.v
if {$::env(KF_RCX) ne ""} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(KF_RCX)
  write_spef $out/$top.spef
}
stamp outputs

# area and utilisation figures for the report
set core [$block getCoreArea]
set die [$block getDieArea]
set std_area 0.0
set counts [dict create]
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  dict incr counts [$m getName]
  if {[string match "*fill_*" [$m getName]]} { continue }
  set std_area [expr {$std_area + [$m getWidth] * [$m getHeight] / double($dbu * $dbu)}]
}
set f [open $out/pnr.json w]
puts $f "\{"
puts $f [format "  \"die_um\": \[%.3f, %.3f\]," [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]]
puts $f [format "  \"core_um\": \[%.3f, %.3f\]," [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}]]
puts $f [format "  \"cell_area_um2\": %.3f," $std_area]
puts $f [format "  \"netlist_cell_area_um2\": %.3f," $cell_area]
puts $f "  \"route_drc\": $ndrc,"
puts $f "  \"taps\": $ntap,"
set items {}
dict for {k v} $counts { lappend items "\"$k\": $v" }
puts $f "  \"masters\": \{[join $items {, }]\}"
puts $f "\}"
close $f
exit
