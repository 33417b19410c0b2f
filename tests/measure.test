# Tests of lomeas: crossings, octet figures, harmonics, mean and power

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

# Synthetic octets on a jittered grid, built here: OUTj = 0.9 + 0.3 sin(theta)
# with theta = wt + phase_j, plus terms {j amplitude n degrees}, each
# amplitude cos(n theta + degrees), n = 0 for a level. Linear pieces of about T/200 read a
# sine about 1e-4 low at f and 3e-4 low at 2f.
proc jittered_grid {periods points seed} {
    expr {srand($seed)}
    set step [expr {$::period / $points}]
    set time 0.0
    set times {}
    set stop [expr {$periods * $::period}]
    for {set i 0} {$i < $periods * $points * 2 && $time <= $stop} {incr i} {
        lappend times $time
        set time [expr {$time + $step * (0.5 + rand())}]
    }
    return $times
}
set grid [jittered_grid 12 200 23]

proc synthetic {phases {extras {}}} {
    set omega [expr {2.0 * acos(-1) / $::period}]
    set degree [expr {acos(-1) / 180.0}]
    set outputs {}
    foreach phase $phases j {0 1 2 3 4 5 6 7} {
        set terms [list [list 0.3 1 [expr {$phase - 90.0}]]]
        foreach extra $extras {
            lassign $extra output amplitude harmonic angle
            if {$output == $j} {
                lappend terms [list $amplitude $harmonic [expr {$angle + $harmonic * $phase}]]
            }
        }
        set values {}
        foreach time $::grid {
            set value 0.9
            foreach term $terms {
                lassign $term amplitude harmonic angle
                set value [expr {$value + $amplitude * cos($harmonic * $omega * $time + $angle * $degree)}]
            }
            lappend values $value
        }
        lappend outputs $values
    }
    return $outputs
}
set even {0 -45 -90 -135 -180 -225 -270 -315}
proc lagging {steps} {
    lmap phase [phases_of $steps] {expr {-$phase}}
}

# Fourier amplitude
test fourier-amplitude {A cos(wt + p) gives A exp(jp), fundamental and second harmonic} -body {
    set omega [expr {2.0 * acos(-1) / $period}]
    set values [lmap t $grid {expr {0.9 + 0.3 * cos($omega * $t + 0.7) + 0.009 * cos(2 * $omega * $t - 1.1)}}]
    set t1 [lindex $grid end]
    set t0 [expr {$t1 - 10 * $period}]
    list [near [lomeas::fourier $grid $values [expr {1 / $period}] $t0 $t1] \
            [list [expr {0.3 * cos(0.7)}] [expr {0.3 * sin(0.7)}]] 1e-4] \
        [near [lomeas::fourier $grid $values [expr {2 / $period}] $t0 $t1] \
            [list [expr {0.009 * cos(-1.1)}] [expr {0.009 * sin(-1.1)}]] 1e-5]
} -result {ok ok}
# Triangle sampled only at its corners, 0.5 V peak rising over a quarter period:
# X(n) = -(16 A / (3 pi^2 n^2)) (1 - exp(-j n pi / 2)) exactly, so 35.355 % at 2f
test fourier-linear-pieces {exact on linear pieces, where the slope term carries the result} -body {
    set times {}
    set values {}
    for {set p 0} {$p < 10} {incr p} {
        lappend times [expr {$p * $period}] [expr {($p + 0.25) * $period}]
        lappend values -0.5 0.5
    }
    lappend times [expr {10 * $period}]
    lappend values -0.5
    set scale [expr {16 * 0.5 / (3 * acos(-1) ** 2)}]
    set first [lomeas::fourier $times $values [expr {1 / $period}] 0 [lindex $times end]]
    set second [lomeas::fourier $times $values [expr {2 / $period}] 0 [lindex $times end]]
    list [near $first [list [expr {-$scale}] [expr {-$scale}]] 1e-9] \
        [near $second [list [expr {-$scale / 2}] 0] 1e-9]
} -result {ok ok}
test fourier-fine-pieces {the same triangle on 2000 points a period, where the series stands in} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 20000} {incr i} {
        set phase [expr {($i % 2000) / 2000.0}]
        lappend times [expr {$i * $period / 2000.0}]
        lappend values [expr {$phase < 0.25 ? -0.5 + 4 * $phase : 0.5 - 4 * ($phase - 0.25) / 3}]
    }
    set scale [expr {16 * 0.5 / (3 * acos(-1) ** 2)}]
    set first [lomeas::fourier $times $values [expr {1 / $period}] 0 [lindex $times end]]
    set second [lomeas::fourier $times $values [expr {2 / $period}] 0 [lindex $times end]]
    list [near $first [list [expr {-$scale}] [expr {-$scale}]] 1e-9] \
        [near $second [list [expr {-$scale / 2}] 0] 1e-9]
} -result {ok ok}
test fourier-outside {a window beyond the run fails} -body {
    lomeas::fourier {0 1 2} {1 2 1} 0.5 1 3
} -returnCodes error -match glob -result {*outside the run}
test fourier-unequal {a waveform shorter than its time grid fails} -body {
    lomeas::fourier {0 1 2} {1 2} 0.5 0 2
} -returnCodes error -result {waveform has 2 values on 3 time points}
test fourier-frequency {a frequency that is not a positive number fails} -body {
    lomeas::fourier {0 1 2} {1 2 1} -1 0 2
} -returnCodes error -match glob -result {frequency must be*}

# Second harmonic per output and in common mode
test harmonics-clean {pure sines read 0.3 V of fundamental and no second harmonic} -body {
    set h [lomeas::harmonics $grid [synthetic $even] $period]
    list [near [dict get $h fundamental] [lrepeat 8 0.3] 1e-4] \
        [near [dict get $h out] [lrepeat 8 0] 1e-3] [near [dict get $h common] [lrepeat 4 0] 1e-3]
} -result {ok ok ok}
test harmonics-one-output {3.0 % at OUT3 alone, 60 degrees} -body {
    set h [lomeas::harmonics $grid [synthetic $even {{3 0.009 2 60}}] $period]
    list [near [dict get $h out] {0 0 0 3 0 0 0 0} 0.005] \
        [near [dict get $h common] {0 0 0 1.5} 0.005] [near [dict get $h h2_out_pct] 3 0.005]
} -result {ok ok ok}
test harmonics-common-mode {2f common mode on pair 1 only, differential 2f on pair 2 only} -body {
    set extras {{1 0.009 2 -30} {5 0.009 2 -30} {2 0.006 2 45} {6 0.006 2 225}}
    set h [lomeas::harmonics $grid [synthetic $even $extras] $period]
    list [near [dict get $h out] {0 3 2 0 0 3 2 0} 0.005] \
        [near [dict get $h common] {0 3 0 0} 0.005] [near [dict get $h h2_cm_pct] 3 0.005]
} -result {ok ok ok}
test harmonics-worst-first {largest per output on OUT0 and in common mode on pair 0} -body {
    set extras {{0 0.009 2 0} {4 0.009 2 0} {7 0.003 2 0} {3 0.003 2 0}}
    set h [lomeas::harmonics $grid [synthetic $even $extras] $period]
    near [list [dict get $h h2_out_pct] [dict get $h h2_cm_pct]] {3 3} 0.005
} -result ok
test harmonics-worst-last {largest per output on OUT7 and in common mode on pair 3} -body {
    set extras {{0 0.003 2 0} {4 0.003 2 0} {7 0.009 2 0} {3 0.009 2 0}}
    set h [lomeas::harmonics $grid [synthetic $even $extras] $period]
    near [list [dict get $h h2_out_pct] [dict get $h h2_cm_pct]] {3 3} 0.005
} -result ok
test harmonics-flat {a flat output fails} -body {
    set outputs [synthetic $even]
    lset outputs 6 [lrepeat [llength $grid] 0.9]
    lomeas::harmonics $grid $outputs $period
} -returnCodes error -result {OUT6 is flat over the last 10 periods}
test harmonics-no-fundamental {an output at 2f only fails} -body {
    set outputs [synthetic $even]
    set omega [expr {2.0 * acos(-1) / $period}]
    lset outputs 2 [lmap t $grid {expr {0.9 + 0.3 * cos(2 * $omega * $t)}}]
    lomeas::harmonics $grid $outputs $period
} -returnCodes error -result {OUT2 has no fundamental over the last 10 periods}
test harmonics-pair-in-phase {a pair whose outputs are equal fails} -body {
    set outputs [synthetic $even]
    lset outputs 5 [lindex $outputs 1]
    lomeas::harmonics $grid $outputs $period
} -returnCodes error -result {pair OUT1, OUT5 has no differential fundamental}
test harmonics-short-run {a window longer than the run fails} -body {
    lomeas::harmonics $grid [synthetic $even] $period 13
} -returnCodes error -result {run is shorter than 13 periods}
test harmonics-garbled {a value that is not a number fails} -body {
    set outputs [synthetic $even]
    lset outputs 4 end-5 0.9x
    lomeas::harmonics $grid $outputs $period
} -returnCodes error -match glob -result {waveform point (*, 0.9x) is not a number}
test harmonics-missing {seven outputs fail} -body {
    lomeas::harmonics $grid [lrange [synthetic $even] 0 6] $period
} -returnCodes error -result {expected eight outputs, got 7}

# Single-ended phase: each output at its own mean
test single-even {45 degree steps give zero error} -body {
    set m [lomeas::single_ended $grid [synthetic $even] $period]
    list [near [dict get $m steps] [lrepeat 8 45] 0.01] [near [dict get $m phase_err_se_deg] 0 0.01]
} -result {ok ok}
test single-own-mean {outputs at different mean levels are each timed at their own} -body {
    set m [lomeas::single_ended $grid [synthetic $even {{2 -0.15 0 0} {5 0.1 0 0}}] $period]
    near [dict get $m phase_err_se_deg] 0 0.01
} -result ok
test single-short-first {a 40 degree step from OUT0 to OUT1} -body {
    set steps [list 40 {*}[lrepeat 7 $seventh]]
    set m [lomeas::single_ended $grid [synthetic [lagging $steps]] $period]
    list [near [dict get $m steps] $steps 0.01] [near [dict get $m phase_err_se_deg] 5 0.01]
} -result {ok ok}
test single-short-last {a 40 degree step from OUT7 to OUT0, across the wrap} -body {
    set steps [list {*}[lrepeat 7 $seventh] 40]
    set m [lomeas::single_ended $grid [synthetic [lagging $steps]] $period]
    list [near [dict get $m steps] $steps 0.01] [near [dict get $m phase_err_se_deg] 5 0.01]
} -result {ok ok}
test single-worst-first {largest step error first, negative} -body {
    set m [lomeas::single_ended $grid [synthetic [lagging {39 46 46 46 46 46 46 45}]] $period]
    near [dict get $m phase_err_se_deg] 6 0.01
} -result ok
test single-worst-last {largest step error last, positive} -body {
    set m [lomeas::single_ended $grid [synthetic [lagging {45 44 44 44 44 44 44 51}]] $period]
    near [dict get $m phase_err_se_deg] 6 0.01
} -result ok

# 9 mV of 2f in phase on both bases of pair 1 moves both of its rising crossings
# of the mean earlier by asin((0.3 - sqrt(0.3^2 + 8 * 0.009^2)) / (4 * 0.009)).
test single-common-mode {a common-mode 2f moves the single-ended steps, not the pair's} -body {
    set shift [expr {-asin((0.3 - sqrt(0.09 + 8 * 0.009 ** 2)) / 0.036) * 180 / acos(-1)}]
    set outputs [synthetic $even {{1 0.009 2 0} {5 0.009 2 0}}]
    set single [lomeas::single_ended $grid $outputs $period]
    set pair [lomeas::octet $grid $outputs $period]
    set steps [list [expr {45 - $shift}] [expr {45 + $shift}] 45 45 [expr {45 - $shift}] [expr {45 + $shift}] 45 45]
    list [near $shift 1.7160 1e-4] [near [dict get $single steps] $steps 0.01] \
        [near [dict get $single phase_err_se_deg] $shift 0.01] [near [dict get $pair phase_err_deg] 0 0.01]
} -result {ok ok ok ok}
test single-swapped {OUT2 and OUT6 exchanged fails} -body {
    set outputs [synthetic $even]
    set two [lindex $outputs 2]
    lset outputs 2 [lindex $outputs 6]
    lset outputs 6 $two
    lomeas::single_ended $grid $outputs $period
} -returnCodes error -match glob -result {step from OUT1 to OUT2 is 225.00 degrees*}
test single-flat {a flat output fails} -body {
    set outputs [synthetic $even]
    lset outputs 3 [lrepeat [llength $grid] 0.9]
    lomeas::single_ended $grid $outputs $period
} -returnCodes error -result {OUT3 has 0 zero crossings in the last 10 periods}
test single-short-run {a window longer than the run fails} -body {
    lomeas::single_ended $grid [synthetic $even] $period 13
} -returnCodes error -result {run is shorter than 13 periods}
test single-missing {seven outputs fail} -body {
    lomeas::single_ended $grid [lrange [synthetic $even] 0 6] $period
} -returnCodes error -result {expected eight outputs, got 7}
test single-garbled {a value that is not a number fails} -body {
    set outputs [synthetic $even]
    lset outputs 7 100 abc
    lomeas::single_ended $grid $outputs $period
} -returnCodes error -match glob -result {waveform point (*, abc) is not a number}
test single-unequal {a waveform shorter than the time grid fails} -body {
    set outputs [synthetic $even]
    lset outputs 0 [lrange [lindex $outputs 0] 0 end-1]
    lomeas::single_ended $grid $outputs $period
} -returnCodes error -match glob -result {waveform has * values on * time points}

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
