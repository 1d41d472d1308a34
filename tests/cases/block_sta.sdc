# The constraints of block/kf_block.sdc (block/spec.yaml's values) on tests/cases/block_sta.v,
# with an asynchronous reset input beside them.
current_design block_sta
create_clock -name clk -period 10.0 -waveform {0 1.5} [get_ports clk]
set_clock_uncertainty 0.1 [all_clocks]
source [file join $::env(KANARYFLOP_HOME) lib orfs kanaryflop.sdc]
set data_in [get_ports {d*}]
set_input_delay -clock clk -max 7.0 $data_in
set_input_delay -clock clk -clock_fall -min 0.5 -add_delay $data_in
set ctrl_in [get_ports {clr_b rst_b}]
set_input_delay -clock clk -max 4.0 $ctrl_in
set_input_delay -clock clk -clock_fall -min 0.5 -add_delay $ctrl_in
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_output_delay -clock clk 2.0 [all_outputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 1.5 [current_design]
set_max_capacitance 0.2 [current_design]
set_max_fanout 10 [current_design]
