# Calibration FSM constraints

current_design pawgap_cal

# Clock of 1 MHz
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
set inputs [list [get_ports rst_n] [get_ports ready] [get_ports hold] [get_ports comp] [get_ports fuse*]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.1 $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate cells and nets by 5 % both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
