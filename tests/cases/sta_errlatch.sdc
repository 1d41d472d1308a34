# The latch's only arcs are preset (E -> ERR) and clear (CLR_B -> ERR): OpenSTA times them only
# with preset/clear arcs enabled.
set sta_preset_clear_arcs_enabled 1
create_clock -name clk -period 4.0 [get_ports clk]
set_input_delay 0.2 -clock clk [get_ports {e_in clr_in}]
set_output_delay 0.2 -clock clk [get_ports err_out]
set_input_transition 0.05 [get_ports {e_in clr_in clk}]
set_load 0.005 [get_ports err_out]
