# kf_block constraints. Clock period and high phase from block/netlist.py (PERIOD_NS, HIGH_NS,
# passed as KF_PERIOD, KF_HIGH by block/flow.py).
#
# A Razor flip-flop's D has two checks: its main flip-flop samples at the rising edge, and its
# shadow latch is open while CLK is high and closes at the falling edge (the Liberty's
# setup_falling / hold_falling). Data launched at a rising edge is meant for the NEXT cycle's
# falling edge (it may arrive late, inside the next high phase: that is what the Razor detects),
# and it must not reach the shadow latch before the falling edge of its own launch cycle (else
# it corrupts the previous cycle's sample: a false error). Hence, for the falling-edge checks at
# Razor D pins, setup moves to the next cycle's falling edge and hold stays at this cycle's:
# a multicycle of 2 for setup, and the default hold that goes with it.
set period $::env(KF_PERIOD)
set high $::env(KF_HIGH)
create_clock -name clk -period $period -waveform [list 0 $high] [get_ports clk]
set_propagated_clock [all_clocks]
set_clock_uncertainty 0.1 [all_clocks]

set razor_d [get_pins u_s*_ff*/D]
set_multicycle_path -setup 2 -rise_from [get_clocks clk] -through $razor_d -fall_to [get_clocks clk]

set data_in [get_ports {d* clr_b}]
# inputs settle by 7 ns after the rising edge at the latest (max: the testbench changes them
# 6.5 ns after it, block/sim.py) and, like the pipeline's own stages, hold until 0.5 ns after the
# falling edge (min)
set_input_delay -clock clk -max 7.0 $data_in
set_input_delay -clock clk -clock_fall -min 0.5 -add_delay $data_in
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_output_delay -clock clk 2.0 [all_outputs]
set_load 0.01 [all_outputs]
