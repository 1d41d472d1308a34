# kf_block constraints: the values are block/spec.yaml's (block/spec.py compares them with this
# file and what it sources: tests/test_block_spec.py).
# Read by every stage of OpenROAD-flow-scripts (block/config.mk) and by the sign-off STA at
# tt, ss and ff (block/sta.tcl).
current_design kf_block

# clock: 10 ns, high for 1.5 ns -- the Razor's detection window
create_clock -name clk -period 10.0 -waveform {0 1.5} [get_ports clk]
set_clock_uncertainty 0.1 [all_clocks]

# the Razor's checks: its falling-edge (shadow latch) setup a cycle later, hold at the launch
# cycle's falling edge (lib/orfs/kanaryflop.sdc says why)
source [file join $::env(KANARYFLOP_HOME) lib orfs kanaryflop.sdc]

# data inputs settle by 7 ns after the rising edge at the latest (max: the testbench changes them
# 6.5 ns after it, block/sim.py) and, like the pipeline's own stages, hold until 0.5 ns after the
# falling edge (min); clr_b reaches err through the sticky latch's clear (a timed arc): it
# settles by 4 ns, in time for err's output delay
set data_in [get_ports {d*}]
set_input_delay -clock clk -max 7.0 $data_in
set_input_delay -clock clk -clock_fall -min 0.5 -add_delay $data_in
set clear_in [get_ports {clr_b}]
set_input_delay -clock clk -max 4.0 $clear_in
set_input_delay -clock clk -clock_fall -min 0.5 -add_delay $clear_in
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_output_delay -clock clk 2.0 [all_outputs]
set_load 0.01 [all_outputs]

# on-chip variation on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# design rules
set_max_transition 1.5 [current_design]
set_max_capacitance 0.2 [current_design]
set_max_fanout 10 [current_design]
