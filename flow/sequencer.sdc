# CLOCK
create_clock -name CLK -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.06 [get_ports {guard clamp}]
set_load 0.2 [get_ports {hdr_n hdr_weak_n}]
set_load 0.01 [get_ports ready]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers once the tree is built, as sign-off
# counts them, so the flow sources this file again after clock tree synthesis.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# PD must fall while CLK is high, so its latest arrival stays well inside the high phase.
set_input_delay {*}$outside -max 2.0 [get_ports {pd rst_n}]
set_input_delay {*}$outside -min 0.1 [get_ports {pd rst_n}]
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
