# kanaryflop: what a Razor flip-flop means to timing. Source this from the design's SDC after its
# clocks are created:   source $::env(KANARYFLOP_HOME)/lib/orfs/kanaryflop.sdc
#
# A Razor's D has two checks: its main flip-flop samples at the rising edge, its shadow latch is
# open while CLK is high and closes at the falling edge (the Liberty's setup_falling /
# hold_falling). Data launched at a rising edge is meant for the next rising edge; it may arrive
# late, up to the next cycle's falling edge (that is what the Razor detects and flags on ERR),
# and it must not reach the shadow latch before the falling edge of its own launch cycle (it
# would corrupt the sample the Razor compares with: a false error). So, for the falling-edge
# checks at Razor D pins, setup moves to the next cycle's falling edge (a multicycle of 2) and
# hold stays at the launch cycle's falling edge (the default hold that goes with it): the
# resizer's hold repair then pads every path into a Razor to the end of the high phase.
# The rising-edge setup and hold checks stay as they are.
set kanaryflop_razor_d {}
foreach kanaryflop_c [get_cells -hierarchical -filter "ref_name =~ kanaryflop__razor_*"] {
  lappend kanaryflop_razor_d [get_pins [get_full_name $kanaryflop_c]/D]
}
if {[llength $kanaryflop_razor_d]} {
  set_multicycle_path -setup 2 -rise_from [all_clocks] -through $kanaryflop_razor_d \
    -fall_to [all_clocks]
}
