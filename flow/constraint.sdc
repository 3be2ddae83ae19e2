current_design sequencer

set period 62.5
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]

set_input_delay $io_delay -clock clk [get_ports {rst_n sel[*]}]
set_output_delay $io_delay -clock clk [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# pd is asynchronous: it clears every flop and the clock gate's enable directly, and its
# release is retimed by the two-flop synchroniser, so no path from it is timed
set_false_path -from [get_ports pd]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
