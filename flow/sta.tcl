# Final timing of the routed trim register at both library corners

set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
set results $::env(FLOW_RESULTS)

define_corners slow fast
read_liberty -corner slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib]
read_liberty -corner fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]
read_db [file join $results 6_final.odb]
read_sdc $::env(FLOW_SDC)
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# Set again here, so the figure never rests on the SDC alone
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every endpoint must be constrained
if {![check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay -loops]} {
    puts "timing setup is incomplete"
    exit 1
}

set worst(max) inf
set worst(min) inf
foreach corner {slow fast} {
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    puts [format "corner %s: setup slack %.4f ns, hold slack %.4f ns" $corner $setup $hold]
    foreach {check slack} [list max $setup min $hold] {
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            puts "no timed path for $check at $corner"
            exit 1
        }
        if {$slack < $worst($check)} {
            set worst($check) $slack
        }
    }
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}

puts [format "setup_slack_ns = %.4f" $worst(max)]
puts [format "hold_slack_ns = %.4f" $worst(min)]
