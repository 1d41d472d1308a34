# OpenSTA on the routed block at one corner: the kit's Liberty and the library's of the same corner,
# the routed netlist, the extracted parasitics (SPEF) when present, the block's constraints.
# Environment: KF_LIBS (space separated), KF_NETLIST, KF_TOP, KF_SPEF (may be empty), KF_SDC,
# KF_OUT (report file prefix), KF_SDF (may be empty: write the SDF for simulation).
# the sticky latch's preset/clear arcs timed (the ERR network), as in the flow's every stage
source [file join $::env(KANARYFLOP_HOME) lib orfs kanaryflop.tcl]
foreach lib $::env(KF_LIBS) { read_liberty $lib }
read_verilog $::env(KF_NETLIST)
link_design $::env(KF_TOP)
if {$::env(KF_SPEF) ne ""} { read_spef $::env(KF_SPEF) }
read_sdc $::env(KF_SDC)
set out $::env(KF_OUT)
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins} -digits 3 > $out.max.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins} -digits 3 > $out.min.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out.drv.rpt
report_check_types -violators > $out.violators.rpt
# every check type OpenSTA has (setup, hold, recovery, removal, clock gating, pulse width, period,
# slew, capacitance, fanout): count the violators
set f [open $out.violators.rpt]
set nviol 0
foreach line [split [read $f] "\n"] {
  set last [lindex $line end]
  if {[string is double -strict $last] && $last < 0} { incr nviol }
}
close $f
puts "KF_VIOLATORS $nviol"
puts "KF_WNS_MAX [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "KF_WNS_MIN [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "KF_TNS_MAX [sta::format_time [sta::total_negative_slack_cmd max] 4]"
puts "KF_TNS_MIN [sta::format_time [sta::total_negative_slack_cmd min] 4]"
# unconstrained endpoints, unclocked registers, loops... would hide paths: list them
check_setup -verbose > $out.check_setup.rpt
# the Razor shadow latch's hold against the falling edge: the detection-window check
report_checks -path_delay min -through [get_pins -hierarchical *_ff*/D] -group_path_count 1 -digits 3 > $out.razor_d_min.rpt
# the ERR network: a Razor's ERR through the OR4 tree into the sticky latch, out at err
report_checks -path_delay max -to [get_ports err] -format full_clock_expanded -digits 3 > $out.err_max.rpt
report_checks -path_delay min -to [get_ports err] -format full_clock_expanded -digits 3 > $out.err_min.rpt
# slews at the library cells' input pins: their Liberty min_pulse_width tables are read at these
foreach inst [get_cells u_*] {
  set c [get_property $inst ref_name]
  if {![string match "kanaryflop__*" $c]} { continue }
  foreach p [get_pins -of_objects $inst -filter "direction == input"] {
    puts "KF_SLEW [get_full_name $p] $c [expr {max([get_property $p slew_max_rise], [get_property $p slew_max_fall])}]"
  }
}
if {$::env(KF_SDF) ne ""} { write_sdf -include_typ -divider . -digits 4 $::env(KF_SDF) }
exit
