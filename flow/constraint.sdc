current_design sequencer

create_clock -name clk -period 20.0 [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs get 4 ns, a fifth of the period, for the tester and the DSP code
# register to launch after clk. Outputs keep 4 ns for the level shifters and the
# switches behind sel to settle before the next edge. The minimum delays are 0
# because a launch can come right at the edge, which sets the hold checks.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -clock clk -max 4.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]
