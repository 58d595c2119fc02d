# lubiq_seq constraints, for the flow and the flow bench

source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port budgets from the registers' mean clock arrival
set outside [at_mean_arrival clk]
set asynchronous [get_ports {rst_n en range_1m}]
set_input_delay {*}$outside 0 $asynchronous

# The outputs are levels for the analog blocks and nothing samples them on clk.
# We still hold the clock to output delay to a tenth of the period.
set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n, en and range_1m change at any time and reach only the first stages of
# their synchronisers (rst_n the reset pins of both reset stages). Their paths
# keep a 5 ns bound and lose the hold and removal checks, which mean nothing for
# an asynchronous pin. Recovery and removal behind the reset synchroniser stay
# fully timed.
set_max_delay 5 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
