current_design wisref_ctrl

# CLOCK
set clk_period 156.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# HOST INTERFACE
# The host's registers in the core domain launch mode and the released reset_n, and capture ready and
# chop_clk. Each side is given 40 % of the period, and at least 1 ns of hold.
set host_delay [expr {0.4 * $clk_period}]
set host_inputs [get_ports {reset_n mode[*]}]
set_input_delay -max $host_delay -clock clk $host_inputs
set_input_delay -min 1.0 -clock clk $host_inputs
set_output_delay -max $host_delay -clock clk [all_outputs]
set_output_delay -min -1.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $host_inputs
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
