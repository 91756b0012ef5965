# power of the routed logic at the typical corner over one window of the gate-level simulation

source [file join [file dirname [info script]] design.tcl]

# the flow's clock is the 2 MS/s bit clock, and the bench runs the 1 MS/s one at 14 MHz
create_clock -name clk -period [expr {1000.0 / 14.0}] [get_ports clk]
set_propagated_clock [all_clocks]

read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation
report_power -digits 6
