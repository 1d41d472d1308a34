# kanaryflop (POST_GLOBAL_ROUTE_TCL): each clock back with the waveform clock_pre.tcl noted.
foreach c $::kanaryflop_clocks {
  lassign $c name period waveform sources
  create_clock -name $name -period $period -waveform $waveform $sources
}
if {[llength $::kanaryflop_clocks]} { set_propagated_clock [all_clocks] }
