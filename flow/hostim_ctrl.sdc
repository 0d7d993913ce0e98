# hostim controller constraints

current_design hostim_ctrl

# Clock
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Host buses
# CODE and SPLIT change on the host's clock, a fifth of a period after the edge.
set host_buses [get_ports {code[*] split[*]}]
set_input_delay [expr {0.2 * $period}] -clock clk $host_buses
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $host_buses

# Asynchronous inputs
# EN, STIM and CMP enter two-flop synchronisers and RST_N the reset
# synchroniser, so they keep only a bound on the wire to the first stage.
set async_inputs [get_ports {rst_n en stim cmp}]
set_input_delay 0.0 -clock clk $async_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $async_inputs
set_max_delay 20.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Lines to the analog blocks
set lines [all_outputs]
set_output_delay [expr {0.2 * $period}] -clock clk $lines
set_load 0.05 $lines
