# Units are ns and pF. The sequencer runs from the always-on 32.768 kHz
# clock, and is timed with a 100 ns clock so that the routed block keeps a
# wide margin. The port delays count from the mean clock arrival at the
# registers once the tree is built (at_mean_arrival), and from the clock's
# edge before it.

# at_mean_arrival, from the sign-off tool's own helper
source /opt/signoff/sdc.tcl

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# The chip's logic drives the inputs, and the macro's own inverters and the
# ADC's logic load the outputs.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# A fifth of the period outside the block on either side, and none at least.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# On-chip variation of 5 %, early and late, on cells and nets.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
