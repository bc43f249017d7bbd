# mamcp_ctrl constraints

# Define the clock
# 100 ns is half the period of the fastest divided clock (the oscillator stays under 41 MHz), to keep margin.
set period 100
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Set drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.05 [all_outputs]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Bound the asynchronous inputs
# Each gets clk at zero delay, because without a clock the path from cmp to its synchroniser is not timed.
set async_inputs [get_ports {pd rdy cmp}]
set_input_delay 0 -clock clk $async_inputs
# pd and rdy clear the registers and cmp feeds a two-flop synchroniser, so none has a hold relation to clk.
set_max_delay $period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Time the outputs to the clock
set_output_delay 0 -clock clk [all_outputs]
