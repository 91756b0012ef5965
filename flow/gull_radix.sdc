# bit clock at 2 MS/s (rate2x), the shorter of the two periods
set clk_period 35.7
set half_period [expr {$clk_period / 2.0}]

create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.2 [get_ports clk]

# the bench clock's duty cycle is not specified, and every path here spans half a period,
# so 0.5 ns of setup uncertainty stands for a duty cycle within 48.6 to 51.4 % and jitter
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# port groups
set analog_inputs [get_ports {dec ph}]
set asynchronous_inputs [get_ports {rst_n en}]
set static_inputs [get_ports {rate2x cal_en repeats[*]}]
set control_names {pd sel_ext zero force_en force_val mid}
set controls [get_ports $control_names]
set host_outputs {}
foreach port [all_outputs] {
    if {[get_full_name $port] ni $control_names} {
        lappend host_outputs $port
    }
}

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.300 [get_ports pd]
set_load 0.035 [get_ports {sel_ext zero}]
set_load 0.015 [get_ports {force_en force_val mid}]
set_load 0.020 $host_outputs

# dec and ph from the comparator and clock generator
# At ss_cold ph settles 0.7 ns after the rising edge, and dec 5.6 ns, or 8.9 ns for a decision that resolves as the
# phase turns over (late bench with its settle times printed), so 12 ns leaves 3 ns of margin to the analog side.
# Neither moves before the rising edge.
set_input_delay -clock clk -max 12.0 $analog_inputs
set_input_delay -clock clk -min 0.3 $analog_inputs

# controls to the analog blocks
# They must be settled 3 ns before the rising edge for the blocks' own input gates, the wire and the loop
# bench's bridge and driver, and must hold until 5 ns after the previous rising edge, when the phases have
# turned over and the comparator has latched force and mid.
set_output_delay -clock clk -max 3.0 $controls
set_output_delay -clock clk -min -5.0 $controls

# results to the digital host, which registers them on the falling edge
# The host is not part of this flow, so half the period is left to its wiring and setup.
set_output_delay -clock clk -clock_fall -max $half_period $host_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $host_outputs

# rst_n and en come from the host with no fixed phase to the bit clock
# rst_n is released while en is low, when every register holds its reset value, and en passes a two-register
# synchroniser, so both keep a half-period bound without clock latency and have no hold check.
set_max_delay -ignore_clock_latency $half_period -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# rate2x, cal_en and repeats are set before en rises and held while it is high, so they have no timing
set_false_path -from $static_inputs
