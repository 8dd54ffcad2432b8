# Controller timing at 1 MHz, 5% derate
current_design controller

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Outputs feed the analog interface cells and the host
set_output_delay -max [expr {$period * 0.2}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# Asynchronous inputs
# fail enters the two-flop synchronizer, and sleep, recal and the release of
# rst_n come from the host with no relation to clk, so their paths are not timed.
set async_inputs [get_ports {rst_n sleep recal fail[*]}]
set_input_delay 0.0 -clock clk $async_inputs
set_false_path -from $async_inputs

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
