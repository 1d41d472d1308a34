# kanaryflop (PRE_GLOBAL_ROUTE_TCL): note every clock's waveform. The platform's
# write_ref_sdc.tcl, run in global routing, re-creates each clock with its period only (a 50 %
# duty cycle); clock_post.tcl restores the waveforms before the stage writes its SDC. A Razor's
# detection window is the clock's high phase: its falling-edge checks move with the duty cycle.
set ::kanaryflop_clocks {}
foreach clk [all_clocks] {
  set wf {}
  foreach t [$clk waveform] { lappend wf [sta::time_sta_ui $t] }
  lappend ::kanaryflop_clocks [list [get_name $clk] [get_property $clk period] $wf [$clk sources]]
}
