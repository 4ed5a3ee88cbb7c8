source /opt/signoff/sdc.tcl

create_clock -name clk -period 10.0 [get_ports clk]

set memory_inputs [get_ports {mem_q[*]}]
set memory_outputs [get_ports {mem_we mem_a[*] mem_d[*]}]
set status_outputs [get_ports {busy done fail fail_address[*]}]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets, from the mean clock arrival at the registers
set outside [at_mean_arrival clk]

# Q changes only after CLK, and is valid 4.0 ns after it at the slowest read.
set_input_delay {*}$outside -max 4.0 $memory_inputs
set_input_delay {*}$outside -min 0.0 $memory_inputs

set_input_delay {*}$outside -max 2.0 [get_ports start]
set_input_delay {*}$outside -min 0.0 [get_ports start]

# The macro's input latches need WE, A and D from 0.5 ns before CLK to 0.3 ns after it.
# The 1.0 ns budget leaves room for the wire to the macro and its slower input buffers at ss.
set_output_delay {*}$outside -max 1.0 $memory_outputs
set_output_delay {*}$outside -min -0.3 $memory_outputs

set_output_delay {*}$outside -max 2.0 $status_outputs
set_output_delay {*}$outside -min 0.0 $status_outputs

# rst_n is asynchronous and only clears the two synchroniser stages, whose
# output releases the rest of the controller. Its assertion is bounded to one
# period and its release is left to the synchroniser, so it has no hold check.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
