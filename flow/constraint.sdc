#------------------------------------------------------------------------------
# constraint.sdc
# Timing constraints of the channel logic
#------------------------------------------------------------------------------

# Clock, 10 ns unless the flow bench re-times the routed logic at another
# period through LOGIC_PERIOD_NS
set period 10.0
if {[info exists ::env(LOGIC_PERIOD_NS)]} {
    set period $::env(LOGIC_PERIOD_NS)
}
create_clock -name clk -period $period [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]

# Derate, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous inputs
set asynchronous_inputs [get_ports {rst_n reset_a latch hi lo}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $asynchronous_inputs

# hi, lo, reset_a and latch enter two-stage synchronizers, and rst_n clears
# every register. Bound each to 2 ns from its port, without the clock tree,
# so that the reset tree is fast and no first stage sits far from its pin.
# Their arrival bears no relation to the clock, so they get no hold check.
set_input_delay 0 -clock clk $asynchronous_inputs
set_max_delay 2.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Outputs to the analog side
set analog_outputs [get_ports {pulse_n steer reset_int_n}]
set analog_budget 3.0
set_load 0.010 $analog_outputs

# Pulse and steering edges must stay near their own clock edges, half a
# period apart. steer is launched on the falling edge and is timed to the
# next one.
set_output_delay -max [expr {$period - $analog_budget}] -clock clk [get_ports {pulse_n reset_int_n}]
set_output_delay -max [expr {$period - $analog_budget}] -clock clk -clock_fall [get_ports steer]
set_output_delay -min 0 -clock clk [get_ports {pulse_n reset_int_n}]
set_output_delay -min 0 -clock clk -clock_fall [get_ports steer]

# Outputs to the bench
set bench_outputs [get_ports {latched ovr count[*]}]
set bench_budget 5.0
set_load 0.020 $bench_outputs
set_output_delay -max [expr {$period - $bench_budget}] -clock clk $bench_outputs
set_output_delay -min 0 -clock clk $bench_outputs
