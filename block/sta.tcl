# OpenSTA on the routed block at one corner: the kit's Liberty and the library's of the same corner,
# the routed netlist, the extracted parasitics (SPEF) when present, the block's constraints.
# Environment: KF_LIBS (space separated), KF_NETLIST, KF_TOP, KF_SPEF (may be empty), KF_SDC,
# KF_OUT (report file prefix), KF_SDF (may be empty: write the SDF for simulation).
# block/sta.py reads every report whole; the log's KF_ lines give the figures and, for each report
# it reads, the report's size (KF_REPORT <name> <bytes>: a report cut short is seen); KF_DONE last.
# the sticky latch's preset/clear arcs timed (the ERR network), as in the flow's every stage
source [file join $::env(KANARYFLOP_HOME) lib orfs kanaryflop.tcl]
foreach lib $::env(KF_LIBS) { read_liberty $lib }
read_verilog $::env(KF_NETLIST)
link_design $::env(KF_TOP)
if {$::env(KF_SPEF) ne ""} { read_spef $::env(KF_SPEF) }
read_sdc $::env(KF_SDC)
# the routed netlist holds the clock tree and the SPEF its nets: time the clock as built (the
# flow's own stages do the same from CTS on)
set_propagated_clock [all_clocks]
set out $::env(KF_OUT)
proc kf_report {name} {
  puts "KF_REPORT $name [file size $::out.$name.rpt]"
}
foreach clk [all_clocks] {
  puts "KF_CLOCK [get_full_name $clk] [sta::format_time [$clk period] 4] [join [lmap t [$clk waveform] {sta::format_time $t 4}]]"
}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins} -digits 3 > $out.max.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins} -digits 3 > $out.min.rpt
# every check type OpenSTA has (setup, hold, recovery, removal, clock gating, slew, fanout,
# capacitance, pulse width, period, skew), every violator: one line each (-format end names the
# kind of each path-end section), counted in block/sta.py
report_check_types -violators -format end -digits 4 -no_line_splits > $out.violators.rpt
kf_report violators
puts "KF_WNS_MAX [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "KF_WNS_MIN [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "KF_TNS_MAX [sta::format_time [sta::total_negative_slack_cmd max] 4]"
puts "KF_TNS_MIN [sta::format_time [sta::total_negative_slack_cmd min] 4]"
# unconstrained endpoints, unclocked registers, loops... would hide paths: list them
check_setup -verbose > $out.check_setup.rpt
kf_report check_setup
if {$::env(KF_SPEF) ne ""} {
  # a net the SPEF lacks would be timed without its wire: list the drivers it leaves out
  report_parasitic_annotation -report_unannotated > $out.parasitics.rpt
  kf_report parasitics
}
# the Razor shadow latch's hold against the falling edge: the detection-window check
report_checks -path_delay min -through [get_pins -hierarchical *_ff*/D] -group_path_count 1 -digits 3 > $out.razor_d_min.rpt
# the ERR network: a Razor's ERR through the OR4 tree into the sticky latch, out at err
report_checks -path_delay max -to [get_ports err] -format full_clock_expanded -digits 3 > $out.err_max.rpt
report_checks -path_delay min -to [get_ports err] -format full_clock_expanded -digits 3 > $out.err_min.rpt
# slews at the library cells' input pins: their Liberty min_pulse_width tables are read at these
foreach inst [get_cells -hierarchical -filter "ref_name =~ kanaryflop__*"] {
  set c [get_property $inst ref_name]
  foreach p [get_pins -of_objects $inst -filter "direction == input"] {
    puts "KF_SLEW [get_full_name $p] $c [expr {max([get_property $p slew_max_rise], [get_property $p slew_max_fall])}]"
  }
}
if {$::env(KF_SDF) ne ""} { write_sdf -include_typ -divider . -digits 4 $::env(KF_SDF) }
# OpenSTA's pulse-width checks, every one, met or not. OpenSTA 3.1.0 reports none at all while a
# clock-to-clock exception with edges is set (the Razor's multicycle of lib/orfs/kanaryflop.sdc,
# -rise_from clk ... -fall_to clk: the block's report_check_types -min_pulse_width is empty with
# it and lists every Razor CLK without it, issue 32). A pulse width does not depend on a path
# exception: the multicycle goes, last, for this report only.
if {[info exists kanaryflop_razor_d] && [llength $kanaryflop_razor_d]} {
  unset_path_exceptions -setup -rise_from [all_clocks] -through $kanaryflop_razor_d \
    -fall_to [all_clocks]
}
report_check_types -min_pulse_width -max_count 100000 -digits 4 -no_line_splits > $out.pulse_width.rpt
kf_report pulse_width
puts "KF_DONE"
exit
