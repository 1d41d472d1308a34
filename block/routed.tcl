# The routed block as sign-off reads it, from OpenROAD-flow-scripts' final database (KF_ODB):
# KF_CORNER empty: the routed netlist with and without power pins and the figures of the report
# (die, core, cell area, masters) in KF_OUT/routed.json; else the SPEF of that sign-off corner,
# extracted with the kit's OpenRCX rules KF_RULES (block/spec.yaml names them).
read_db $::env(KF_ODB)
set out $::env(KF_OUT)
set top $::env(KF_TOP)
set block [ord::get_db_block]
set dbu [$block getDefUnits]
if {$::env(KF_CORNER) ne ""} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(KF_RULES)
  write_spef $out/$top.$::env(KF_CORNER).spef
  exit
}
write_verilog $out/$top.routed.v
write_verilog -include_pwr_gnd $out/$top.routed.pwr.v
set core [$block getCoreArea]
set die [$block getDieArea]
set std_area 0.0
set counts [dict create]
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  dict incr counts [$m getName]
  if {[string match "*fill_*" [$m getName]] || [string match "*decap_*" [$m getName]]} { continue }
  set std_area [expr {$std_area + [$m getWidth] * [$m getHeight] / double($dbu * $dbu)}]
}
set f [open $out/routed.json w]
puts $f "\{"
puts $f [format "  \"die_um\": \[%.3f, %.3f\]," [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]]
puts $f [format "  \"core_um\": \[%.3f, %.3f\]," [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}]]
puts $f [format "  \"cell_area_um2\": %.3f," $std_area]
set items {}
dict for {k v} $counts { lappend items "\"$k\": $v" }
puts $f "  \"masters\": \{[join $items {, }]\}"
puts $f "\}"
close $f
exit
