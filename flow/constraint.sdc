current_design sequencer

set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# pd comes from a register on the rising edge of clk, so it settles while clk is
# high, which the clock gate's OR needs
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -min 0.1 [get_ports pd]
set_input_delay {*}$outside -max 2.0 [get_ports pd]
set_output_delay {*}$outside -min 0.0 [all_outputs]
set_output_delay {*}$outside -max 2.0 [all_outputs]
