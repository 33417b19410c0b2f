# Tests of lomeas: crossings, octet figures, mean and power

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl rawfile.tcl]
source [file join $root tcl measure.tcl]
set period [expr {1.0 / 2.75e9}]

# "ok", or the first value outside the tolerance
proc near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "got [llength $values] values, expected [llength $expected]"
    }
    foreach value $values target $expected {
        if {![string is double -strict $value] || abs($value - $target) > $tolerance} {
            return "got $value, expected $target within $tolerance"
        }
    }
    return ok
}

proc octet_case {name {periods 10}} {
    set plot [raw::read [file join $::root tests cases $name.raw]]
    set outputs {}
    for {set j 0} {$j < 8} {incr j} {
        lappend outputs [dict get $plot data v(out$j)]
    }
    return [lomeas::octet [dict get $plot data time] $outputs $::period $periods]
}

proc phases_of {steps} {
    set phase 0.0
    set result {}
    foreach step [lrange $steps 0 6] {
        lappend result $phase
        set phase [expr {$phase + $step}]
    }
    return [lappend result $phase]
}

# Crossings
test crossings-rising {rising crossings interpolated, after t0 only} -body {
    near [lomeas::crossings {0 1 2 3 4 5 6} {-1 1 3 1 -1 -3 1} rising 0.2] {0.5 5.75} 1e-12
} -result ok
test crossings-falling {falling crossings of the same signal} -body {
    near [lomeas::crossings {0 1 2 3 4 5 6} {-1 1 3 1 -1 -3 1} falling 0] {3.5} 1e-12
} -result ok
test crossings-t0 {a crossing before t0 is dropped} -body {
    lomeas::crossings {0 1 2 3 4 5 6} {-1 1 3 1 -1 -3 1} rising 0.6
} -result 5.75
test crossings-direction {unknown direction fails} -body {
    lomeas::crossings {0 1} {-1 1} up 0
} -returnCodes error -match glob -result {direction must be*}
test crossings-length {unequal lists fail} -body {
    lomeas::crossings {0 1 2} {-1 1} rising 0
} -returnCodes error -match glob -result {*values on 3 time points}

# Synthetic octets on 40 points a period (phase tolerance 0.01 degree) and on
# a jittered grid of 200 points a period on average (0.001 degree)
set seventh [expr {320.0 / 7.0}]
test octet-even {45 degree steps give zero error and exact phases} -body {
    set m [octet_case octet_even]
    list [near [dict get $m phases] {0 45 90 135 180 225 270 315} 0.01] \
        [near [list [dict get $m phase_err_deg] [dict get $m phase_rms_deg]] {0 0} 0.01]
} -result {ok ok}
test octet-short-first {a 40 degree step from OUT0 to OUT1} -body {
    set steps [list 40 {*}[lrepeat 7 $seventh]]
    set m [octet_case octet_short_first]
    list [near [dict get $m steps] $steps 0.01] [near [dict get $m phases] [phases_of $steps] 0.01] \
        [near [dict get $m phase_err_deg] 5.0 0.01] [near [dict get $m phase_rms_deg] 1.88982 0.01]
} -result {ok ok ok ok}
test octet-short-last {a 40 degree step from OUT7 to OUT0, across the wrap} -body {
    set steps [list {*}[lrepeat 7 $seventh] 40]
    set m [octet_case octet_short_last]
    list [near [dict get $m steps] $steps 0.01] [near [dict get $m phases] [phases_of $steps] 0.01] \
        [near [dict get $m phase_err_deg] 5.0 0.01] [near [dict get $m phase_rms_deg] 1.88982 0.01]
} -result {ok ok ok ok}
test octet-long-short {a 50 degree step then a 40 degree one} -body {
    set m [octet_case octet_long_short]
    list [near [dict get $m steps] {50 40 45 45 45 45 45 45} 0.01] \
        [near [dict get $m phase_err_deg] 5.0 0.01] [near [dict get $m phase_rms_deg] 2.5 0.01]
} -result {ok ok ok}
test octet-worst-first {largest step error on the first step, negative} -body {
    set m [octet_case octet_worst_first]
    list [near [dict get $m steps] {39 46 46 46 46 46 46 45} 0.01] \
        [near [dict get $m phase_err_deg] 6.0 0.01] [near [dict get $m phase_rms_deg] [expr {sqrt(42.0 / 8)}] 0.01]
} -result {ok ok ok}
test octet-worst-last {largest step error on the last step, positive} -body {
    set m [octet_case octet_worst_last]
    list [near [dict get $m steps] {45 44 44 44 44 44 44 51} 0.01] \
        [near [dict get $m phase_err_deg] 6.0 0.01] [near [dict get $m phase_rms_deg] [expr {sqrt(42.0 / 8)}] 0.01]
} -result {ok ok ok}
test octet-jitter {non-uniform grid, OUT0 crossing at the period boundary} -body {
    set m [octet_case octet_jitter]
    list [near [dict get $m steps] {50 40 45 45 45 45 45 45} 0.001] \
        [near [dict get $m phase_err_deg] 5.0 0.001] [near [dict get $m swing_mv] 600 0.01]
} -result {ok ok ok}
test octet-periods {a window of five periods gives the same steps} -body {
    near [dict get [octet_case octet_long_short 5] steps] {50 40 45 45 45 45 45 45} 0.01
} -result ok

# Amplitudes and swing; the even grid samples every peak, so these are exact
test octet-amplitudes {0.3 V single-ended, 600 mV differential} -body {
    set m [octet_case octet_even]
    list [near [dict get $m amplitudes] [lrepeat 8 0.3] 1e-6] \
        [near [dict get $m amp_imb_db] 0 1e-4] [near [dict get $m swing_mv] 600 0.01]
} -result {ok ok ok}
test octet-half-amplitude {OUT5 at half amplitude} -body {
    set m [octet_case octet_half_out5]
    list [near [dict get $m amp_imb_db] 6.0206 0.001] [near [dict get $m swing_mv] 450 0.01] \
        [near [dict get $m phase_err_deg] 0 0.01]
} -result {ok ok ok}
test octet-low-first {smallest amplitude and swing first, largest last} -body {
    set m [octet_case octet_low_first]
    list [near [dict get $m amp_imb_db] 6.0206 0.001] [near [dict get $m swing_mv] 350 0.01]
} -result {ok ok}
test octet-low-last {smallest amplitude and swing last, largest first} -body {
    set m [octet_case octet_low_last]
    list [near [dict get $m amp_imb_db] 6.0206 0.001] [near [dict get $m swing_mv] 350 0.01]
} -result {ok ok}

# Wrong wiring and bad arguments
test octet-swap-pair {OUT2 and OUT6 exchanged fails} -body {
    octet_case octet_swap_pair
} -returnCodes error -match glob -result {step from OUT1 to OUT2 is 225.00 degrees*}
test octet-swap-outputs {pairs 1 and 2 exchanged fails} -body {
    octet_case octet_swap_outputs
} -returnCodes error -match glob -result {step from OUT1 to OUT2 is 315.00 degrees*}
test octet-all-inverted {inverting every output moves no relative phase} -body {
    set plot [raw::read [file join $root tests cases octet_even.raw]]
    set outputs {}
    for {set j 0} {$j < 8} {incr j} {
        lappend outputs [lmap v [dict get $plot data v(out$j)] {expr {1.8 - $v}}]
    }
    set m [lomeas::octet [dict get $plot data time] $outputs $period]
    near [dict get $m phases] {0 45 90 135 180 225 270 315} 0.01
} -result ok
test octet-flat {a pair without crossings fails} -body {
    set plot [raw::read [file join $root tests cases octet_even.raw]]
    set outputs {}
    for {set j 0} {$j < 8} {incr j} {
        lappend outputs [dict get $plot data v(out$j)]
    }
    lset outputs 3 [lrepeat [llength [lindex $outputs 3]] 0.9]
    lset outputs 7 [lrepeat [llength [lindex $outputs 7]] 0.9]
    lomeas::octet [dict get $plot data time] $outputs $period
} -returnCodes error -result {OUT3 has 0 zero crossings in the last 10 periods}
test octet-wrong-period {a period twice too long fails} -body {
    set plot [raw::read [file join $root tests cases octet_even.raw]]
    set outputs {}
    for {set j 0} {$j < 8} {incr j} {
        lappend outputs [dict get $plot data v(out$j)]
    }
    lomeas::octet [dict get $plot data time] $outputs [expr {2 * $period}] 5
} -returnCodes error -match glob -result {OUT0 has 10 zero crossings*}
test octet-short-run {a run shorter than the window fails} -body {
    octet_case octet_even 17
} -returnCodes error -result {run is shorter than 17 periods}
test octet-seven {seven outputs fail} -body {
    lomeas::octet {0 1} [lrepeat 7 {0 1}] 1
} -returnCodes error -result {expected eight outputs, got 7}

# Mean and power
test mean-weighted {time-weighted, not a sample average} -body {
    near [lomeas::mean {0 1 1.1 1.2 3} {0 0 10 0 0} 0 3] [expr {1.0 / 3}] 1e-12
} -result ok
test mean-interpolated {window ends between samples} -body {
    near [lomeas::mean {0 1 2 3 4} {0 1 2 3 4} 0.5 3.5] 2.0 1e-12
} -result ok
test mean-window-order {unequal halves in both orders} -body {
    list [near [lomeas::mean {0 1 2 3} {1 1 3 3} 0 1] 1.0 1e-12] \
        [near [lomeas::mean {0 1 2 3} {1 1 3 3} 2 3] 3.0 1e-12]
} -result {ok ok}
test mean-empty {empty window fails} -body {
    lomeas::mean {0 1 2} {1 1 1} 1 1
} -returnCodes error -match glob -result {empty window*}
test mean-outside {window beyond the run fails} -body {
    lomeas::mean {0 1 2} {1 1 1} 1 3
} -returnCodes error -match glob -result {*outside the run}
test power-value {1.2 V times 5 mA} -body {
    near [lomeas::power {0 1e-9 2e-9} {5e-3 5e-3 5e-3} 1.2 0 2e-9] 6e-3 1e-15
} -result ok
test power-sign {a negative current gives negative power} -body {
    near [lomeas::power {0 1e-9 2e-9} {-2e-3 -4e-3 -6e-3} 1.2 0.5e-9 1.5e-9] -4.8e-3 1e-15
} -result ok
test power-bad-vdd {a non-numeric supply fails} -body {
    lomeas::power {0 1} {1 1} vdd 0 1
} -returnCodes error -match glob -result {supply voltage*}

cleanupTests
