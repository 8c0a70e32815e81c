current_design palpump_backend

# CLOCK
set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# The decisions and controls come from latches and registers clocked off the same CLK, and the
# outputs go to registers and switch drivers on it, so 40% of the period is allowed outside.
set_input_delay -clock clk -max [expr {0.4 * $period}] $inputs
set_input_delay -clock clk -min 1.0 $inputs
set_output_delay -clock clk -max [expr {0.4 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
