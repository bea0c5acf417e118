###############################################################################
# Created by write_sdc
###############################################################################
current_design sequencer
create_clock -name clk -period 20.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {test_en}]
set_load -pin_load 0.0100 [get_ports {sel[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
