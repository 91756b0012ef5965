# sign-off timing of the routed logic at one corner; figures go to FLOW_FIGURES as "key value" lines for gullradix.flowbench

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(GULL_RADIX_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

set figures [open $::env(FLOW_FIGURES) w]
proc figure {args} {
    puts $::figures [join $args " "]
}

figure corner $::env(FLOW_CORNER)
figure setup_slack_ns [format %.4f [worst_slack -max]]
figure hold_slack_ns [format %.4f [worst_slack -min]]
figure setup_violations [sta::endpoint_violation_count max]
figure hold_violations [sta::endpoint_violation_count min]

# the counts below need the checkers that report_check_types sets up, and crash without them
report_check_types -max_slew -max_capacitance -max_fanout -violators
figure max_slew_violations [sta::max_slew_violation_count]
figure max_capacitance_violations [sta::max_capacitance_violation_count]
figure max_fanout_violations [sta::max_fanout_violation_count]

# clock to control outputs, counted from the falling edge at the clock port
set falling_edge [[sta::find_clock clk] time fall]
foreach port {pd sel_ext zero force_en force_val mid} {
    foreach side {max min} {
        set ends [find_timing_paths -to [get_ports $port] -path_delay $side -group_path_count 1]
        if {[llength $ends] != 1} {
            error "no $side path to $port"
        }
        set arrival [[[lindex $ends 0] path] arrival]
        figure control_delay_${side}_ns $port [format %.4f [sta::time_sta_ui [expr {$arrival - $falling_edge}]]]
    }
}

# cells and area without fill
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE_SPACER"} {
        continue
    }
    incr cells
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
figure cells $cells
figure area_um2 [format %.1f $area]
figure antenna_violations [check_antennas]
close $figures

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
