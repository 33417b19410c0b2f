# Zero-crossing phase, amplitude and mean of ngspice waveforms

namespace eval lomeas {
    variable pi [expr {acos(-1)}]

    # Largest distance of one event from its output's mean phase
    variable spread_deg 20.0
}

proc lomeas::check_waveform {times values} {
    if {[llength $times] != [llength $values]} {
        error "waveform has [llength $values] values on [llength $times] time points"
    }
    if {[llength $times] < 2} {
        error "waveform has fewer than two points"
    }
}

proc lomeas::crossings {times values direction t0} {
    lomeas::check_waveform $times $values
    if {$direction ni {rising falling}} {
        error "direction must be rising or falling, not \"$direction\""
    }
    set sign [expr {$direction eq "rising" ? 1.0 : -1.0}]

    set result {}
    set time0 [lindex $times 0]
    set value0 [expr {$sign * [lindex $values 0]}]
    foreach time1 [lrange $times 1 end] value [lrange $values 1 end] {
        set value1 [expr {$sign * $value}]
        if {$value0 < 0.0 && $value1 >= 0.0} {
            set time [expr {$time0 - $value0 * ($time1 - $time0) / ($value1 - $value0)}]
            if {$time > $t0} {
                lappend result $time
            }
        }
        set time0 $time1
        set value0 $value1
    }
    return $result
}

proc lomeas::difference {first second} {
    lmap a $first b $second {expr {$a - $b}}
}

# (max - min)/2 of the samples from t0 on
proc lomeas::half_range {times values t0} {
    set low Inf
    set high -Inf
    foreach time $times value $values {
        if {$time >= $t0} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    if {$low == Inf} {
        error "no samples after $t0"
    }
    return [expr {($high - $low) / 2.0}]
}

# Circular mean of event times as a phase in degrees, with the largest deviation
proc lomeas::mean_phase {events period} {
    variable pi
    set x 0.0
    set y 0.0
    foreach time $events {
        set angle [expr {2.0 * $pi * $time / $period}]
        set x [expr {$x + cos($angle)}]
        set y [expr {$y + sin($angle)}]
    }
    set mean [expr {atan2($y, $x) * 180.0 / $pi}]
    set spread 0.0
    foreach time $events {
        set phase [expr {fmod(360.0 * $time / $period - $mean, 360.0)}]
        set phase [expr {$phase - 360.0 * round($phase / 360.0)}]
        set spread [expr {max($spread, abs($phase))}]
    }
    return [list [expr {fmod($mean + 360.0, 360.0)}] $spread]
}

proc lomeas::octet {times outputs period {periods 10}} {
    variable spread_deg
    if {[llength $outputs] != 8} {
        error "expected eight outputs, got [llength $outputs]"
    }
    foreach values $outputs {
        lomeas::check_waveform $times $values
    }
    if {![string is double -strict $period] || $period <= 0} {
        error "period must be a positive number, not \"$period\""
    }
    if {![string is integer -strict $periods] || $periods < 3} {
        error "periods must be an integer of at least 3, not \"$periods\""
    }
    set end [lindex $times end]
    set t0 [expr {$end - $periods * $period}]
    if {$t0 < [lindex $times 0]} {
        error "run is shorter than $periods periods"
    }

    # Events of each output
    for {set k 0} {$k < 4} {incr k} {
        set pair [lomeas::difference [lindex $outputs $k] [lindex $outputs $k+4]]
        set events($k) [lomeas::crossings $times $pair rising $t0]
        set events([expr {$k + 4}]) [lomeas::crossings $times $pair falling $t0]
        lappend swings [lomeas::half_range $times $pair $t0]
    }

    # Mean phase per output
    for {set j 0} {$j < 8} {incr j} {
        set count [llength $events($j)]
        if {$count < $periods - 2 || $count > $periods + 1} {
            error "OUT$j has $count zero crossings in the last $periods periods"
        }
        lassign [lomeas::mean_phase $events($j) $period] phase($j) spread
        if {$spread >= $spread_deg} {
            error "OUT$j crossings spread over [format %.1f $spread] degrees"
        }
    }

    # Steps between neighbours
    set phases {}
    set steps {}
    set worst 0.0
    set sum 0.0
    for {set j 0} {$j < 8} {incr j} {
        set next [expr {($j + 1) % 8}]
        set step [expr {fmod($phase($next) - $phase($j) + 720.0, 360.0)}]
        if {$step <= 0.0 || $step >= 90.0} {
            error "step from OUT$j to OUT$next is [format %.2f $step] degrees,\
                outputs are missing, out of order or inverted"
        }
        lappend steps $step
        lappend phases [expr {fmod($phase($j) - $phase(0) + 720.0, 360.0)}]
        set worst [expr {max($worst, abs($step - 45.0))}]
        set sum [expr {$sum + ($step - 45.0) ** 2}]
    }

    # Amplitudes
    set amplitudes [lmap values $outputs {lomeas::half_range $times $values $t0}]
    set smallest [tcl::mathfunc::min {*}$amplitudes]
    if {$smallest <= 0.0} {
        error "an output is flat over the last $periods periods"
    }
    set imbalance [expr {20.0 * log10([tcl::mathfunc::max {*}$amplitudes] / $smallest)}]

    return [dict create \
        phase_err_deg $worst \
        phase_rms_deg [expr {sqrt($sum / 8.0)}] \
        amp_imb_db $imbalance \
        swing_mv [expr {1000.0 * [tcl::mathfunc::min {*}$swings]}] \
        phases $phases steps $steps amplitudes $amplitudes]
}

# Trapezoidal mean over [t0, t1], interpolating at both ends
proc lomeas::mean {times values t0 t1} {
    lomeas::check_waveform $times $values
    if {![string is double -strict $t0] || ![string is double -strict $t1] || $t1 <= $t0} {
        error "empty window \[$t0, $t1\]"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "window \[$t0, $t1\] is outside the run"
    }

    set area 0.0
    set time0 [lindex $times 0]
    set value0 [lindex $values 0]
    foreach time1 [lrange $times 1 end] value1 [lrange $values 1 end] {
        set start [expr {max($time0, $t0)}]
        set stop [expr {min($time1, $t1)}]
        if {$stop > $start} {
            set slope [expr {($value1 - $value0) / ($time1 - $time0)}]
            set a [expr {$value0 + $slope * ($start - $time0)}]
            set b [expr {$value0 + $slope * ($stop - $time0)}]
            set area [expr {$area + 0.5 * ($a + $b) * ($stop - $start)}]
        }
        set time0 $time1
        set value0 $value1
    }
    return [expr {$area / ($t1 - $t0)}]
}

proc lomeas::power {times current vdd t0 t1} {
    if {![string is double -strict $vdd]} {
        error "supply voltage \"$vdd\" is not a number"
    }
    return [expr {$vdd * [lomeas::mean $times $current $t0 $t1]}]
}
