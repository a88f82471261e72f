# ----------------------------------------------------------------------------
# constraint.sdc    Calibrator timing at the 10 MHz bench clock
# ----------------------------------------------------------------------------
current_design calibrator

# clock
set period       100.0
set input_late   20.0
set input_early  1.0
set output_late  20.0
set output_early 0.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# drivers and loads
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# port budgets
set_input_delay  -clock clk -max $input_late   $inputs
set_input_delay  -clock clk -min $input_early  $inputs
set_output_delay -clock clk -max $output_late  [all_outputs]
set_output_delay -clock clk -min $output_early [all_outputs]
