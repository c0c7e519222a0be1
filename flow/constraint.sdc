# bg_cal: 1 MHz VDDD-domain clock
current_design bg_cal
source /opt/signoff/sdc.tcl

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

set outside [at_mean_arrival clk]

# cmp is launched by cmp_clk half a clock after the rising edge; 300 ns are left to the
# comparator and its level shifter. It falls no sooner than 20 ns after the edge that
# clears cmp_clk.
set_input_delay {*}$outside -max 800 [get_ports cmp]
set_input_delay {*}$outside -min 20 [get_ports cmp]

# Asynchronous inputs, each caught by two flops: bounded, no hold
set_input_delay {*}$outside 0 [get_ports {ok rst_n keep valid endc}]
set_max_delay -ignore_clock_latency 500 -from [get_ports {ok rst_n keep valid endc}]
set_false_path -hold -from [get_ports {ok rst_n keep valid endc}]

# Level shifters into VDDA
set_output_delay {*}$outside -max 100 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
