current_design haste_cdr

create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# outputs, against the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 50 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# asynchronous inputs
set asynchronous [get_ports {din lp rst_n}]
set_input_delay 0 -clock clk $asynchronous
# din, lp and rst_n have no phase relation to clk. din and lp each enter a two-flop
# synchroniser, and rst_n only clears its own two-flop pair, so these paths keep a
# 10 ns wire bound in place of a clocked setup check, and no hold or removal check.
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
