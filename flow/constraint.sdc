# ==============================================================================
# constraint.sdc   meadow_ctrl timing at 20 MHz
# ==============================================================================

current_design meadow_ctrl

set period 50.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# Coarse latches decide within 2 ns of the sampling fall and are captured at
# the next rise. Fine latches fire at the rise and are captured at the fall.
set_input_delay -clock clk -clock_fall -max 2.0 [get_ports {coarse[*]}]
set_input_delay -clock clk -clock_fall -min 0.2 [get_ports {coarse[*]}]
set_input_delay -clock clk -max 3.0 [get_ports {fine[*]}]
set_input_delay -clock clk -min 0.2 [get_ports {fine[*]}]
set_input_delay -clock clk -max 5.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

set_output_delay -clock clk -max 5.0 [get_ports {d[*] dv lock_run lock_fine}]
set_output_delay -clock clk -min 0.0 [get_ports {d[*] dv lock_run lock_fine}]

# PD is asynchronous to CLK. Its clear of the wake state and its feedthrough
# to pd_analog are bounded as plain delays, and the release is resynchronised,
# so it has no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd] -to [get_ports pd_analog]
set_false_path -hold -from [get_ports pd]
