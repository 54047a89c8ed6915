current_design ariel_ctrl

create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set synchronous_inputs [get_ports {rst_n request wake_cycles[*] listen_cycles[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $synchronous_inputs [get_ports out]]
set_load 0.02 [all_outputs]

set_input_delay -clock clk -max 8 $synchronous_inputs
set_input_delay -clock clk -min 1 $synchronous_inputs
set_output_delay -clock clk -max 8 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# out is asynchronous and feeds only the synchroniser's first flop, so its setup is bounded by a full
# period and its hold is not checked
set_input_delay -clock clk 0 [get_ports out]
set_false_path -hold -from [get_ports out]
