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
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "waveform point ($time, $value) is not a number"
        }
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

# Steps between neighbouring events, their worst and rms error against 45 degrees
proc lomeas::adjacent_steps {phase} {
    set phases {}
    set steps {}
    set worst 0.0
    set sum 0.0
    for {set j 0} {$j < 8} {incr j} {
        set next [expr {($j + 1) % 8}]
        set step [expr {fmod([lindex $phase $next] - [lindex $phase $j] + 720.0, 360.0)}]
        if {$step <= 0.0 || $step >= 90.0} {
            error "step from OUT$j to OUT$next is [format %.2f $step] degrees,\
                outputs are missing, out of order or inverted"
        }
        lappend steps $step
        lappend phases [expr {fmod([lindex $phase $j] - [lindex $phase 0] + 720.0, 360.0)}]
        set worst [expr {max($worst, abs($step - 45.0))}]
        set sum [expr {$sum + ($step - 45.0) ** 2}]
    }
    return [list $phases $steps $worst [expr {sqrt($sum / 8.0)}]]
}

# Start of the last PERIODS periods of eight outputs on one time grid
proc lomeas::window {times outputs period periods} {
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
    set t0 [expr {[lindex $times end] - $periods * $period}]
    if {$t0 < [lindex $times 0]} {
        error "run is shorter than $periods periods"
    }
    return $t0
}

# Mean phase of one output's events, refused when their count or spread is wrong
proc lomeas::event_phase {name events period periods} {
    variable spread_deg
    set count [llength $events]
    if {$count < $periods - 2 || $count > $periods + 1} {
        error "$name has $count zero crossings in the last $periods periods"
    }
    lassign [lomeas::mean_phase $events $period] phase spread
    if {$spread >= $spread_deg} {
        error "$name crossings spread over [format %.1f $spread] degrees"
    }
    return $phase
}

proc lomeas::octet {times outputs period {periods 10}} {
    set t0 [lomeas::window $times $outputs $period $periods]

    # Events of each output
    for {set k 0} {$k < 4} {incr k} {
        set pair [lomeas::difference [lindex $outputs $k] [lindex $outputs $k+4]]
        set events($k) [lomeas::crossings $times $pair rising $t0]
        set events([expr {$k + 4}]) [lomeas::crossings $times $pair falling $t0]
        lappend swings [lomeas::half_range $times $pair $t0]
    }

    # Steps between the outputs' mean phases
    set phase [lmap j {0 1 2 3 4 5 6 7} {
        lomeas::event_phase OUT$j $events($j) $period $periods
    }]
    lassign [lomeas::adjacent_steps $phase] phases steps worst rms

    # Amplitudes
    set amplitudes [lmap values $outputs {lomeas::half_range $times $values $t0}]
    set smallest [tcl::mathfunc::min {*}$amplitudes]
    if {$smallest <= 0.0} {
        error "an output is flat over the last $periods periods"
    }
    set imbalance [expr {20.0 * log10([tcl::mathfunc::max {*}$amplitudes] / $smallest)}]

    return [dict create \
        phase_err_deg $worst \
        phase_rms_deg $rms \
        amp_imb_db $imbalance \
        swing_mv [expr {1000.0 * [tcl::mathfunc::min {*}$swings]}] \
        phases $phases steps $steps amplitudes $amplitudes]
}

# Single-ended adjacent-phase error. Each output is timed on its own, at its
# rising crossings of its time-weighted mean over the window, and the eight
# events are judged like phase_err_deg. Unlike the pair difference, this sees
# a common-mode second harmonic, which moves the two crossings of a pair the
# same way.
proc lomeas::single_ended {times outputs period {periods 10}} {
    set t0 [lomeas::window $times $outputs $period $periods]
    set t1 [lindex $times end]

    set phase {}
    foreach values $outputs j {0 1 2 3 4 5 6 7} {
        set mean [lomeas::mean $times $values $t0 $t1]
        set events [lomeas::crossings $times [lmap v $values {expr {$v - $mean}}] rising $t0]
        lappend phase [lomeas::event_phase OUT$j $events $period $periods]
    }
    lassign [lomeas::adjacent_steps $phase] phases steps worst rms

    return [dict create phase_err_se_deg $worst phases $phases steps $steps]
}

# Complex amplitude of one frequency over [t0, t1], so that A cos(wt + p)
# gives A exp(jp): (2 / (t1 - t0)) times the integral of v exp(-jwt), taken
# exactly on the linear pieces between time points. The window should hold
# whole periods of the frequency.
proc lomeas::fourier {times values frequency t0 t1} {
    variable pi
    lomeas::check_waveform $times $values
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "frequency must be a positive number, not \"$frequency\""
    }
    if {![string is double -strict $t0] || ![string is double -strict $t1] || $t1 <= $t0} {
        error "empty window \[$t0, $t1\]"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "window \[$t0, $t1\] is outside the run"
    }
    set omega [expr {2.0 * $pi * $frequency}]

    # On a piece of half-width d about c with mean m and slope s, the integral
    # is exp(-jwc) (2 m d sin(x)/x - 2j s d^2 (sin x - x cos x)/x^2), x = wd.
    # The series stands in for small x, where the second term cancels.
    set re 0.0
    set im 0.0
    set time0 [lindex $times 0]
    set value0 [lindex $values 0]
    foreach time1 [lrange $times 1 end] value1 [lrange $values 1 end] {
        set start [expr {max($time0, $t0)}]
        set stop [expr {min($time1, $t1)}]
        if {$stop > $start} {
            set slope [expr {($value1 - $value0) / ($time1 - $time0)}]
            set a [expr {$value0 + $slope * ($start - $time0)}]
            set b [expr {$value0 + $slope * ($stop - $time0)}]
            set centre [expr {0.5 * ($start + $stop)}]
            set half [expr {0.5 * ($stop - $start)}]
            set x [expr {$omega * $half}]
            if {$x < 1e-2} {
                set sinc [expr {1.0 - $x * $x / 6.0}]
                set odd [expr {$x / 3.0 - $x ** 3 / 30.0}]
            } else {
                set sinc [expr {sin($x) / $x}]
                set odd [expr {(sin($x) - $x * cos($x)) / ($x * $x)}]
            }
            set even [expr {($a + $b) * $half * $sinc}]
            set quadrature [expr {-2.0 * $slope * $half * $half * $odd}]
            set angle [expr {$omega * $centre}]
            set re [expr {$re + $even * cos($angle) + $quadrature * sin($angle)}]
            set im [expr {$im - $even * sin($angle) + $quadrature * cos($angle)}]
        }
        set time0 $time1
        set value0 $value1
    }
    set scale [expr {2.0 / ($t1 - $t0)}]
    return [list [expr {$scale * $re}] [expr {$scale * $im}]]
}

# Second harmonic at the bases over the last PERIODS periods, in %:
#   per output, |V(2f)| / |V(f)| of v(OUTk);
#   per pair k, |V(2f)| of (v(OUTk) + v(OUTk+4))/2 against the pair's
#   single-ended fundamental, |V(f)| of (v(OUTk) - v(OUTk+4))/2.
proc lomeas::harmonics {times outputs period {periods 10}} {
    set t0 [lomeas::window $times $outputs $period $periods]
    set t1 [lindex $times end]
    set frequency [expr {1.0 / $period}]

    # A fundamental under a tenth of the output's half-range, or of the pair's
    # two fundamentals, means a broken or shorted output, so we refuse it.
    foreach values $outputs j {0 1 2 3 4 5 6 7} {
        set swing [lomeas::half_range $times $values $t0]
        if {$swing <= 0.0} {
            error "OUT$j is flat over the last $periods periods"
        }
        lassign [lomeas::fourier $times $values $frequency $t0 $t1] re1($j) im1($j)
        lassign [lomeas::fourier $times $values [expr {2.0 * $frequency}] $t0 $t1] re2($j) im2($j)
        set first [expr {hypot($re1($j), $im1($j))}]
        if {!($first > 0.1 * $swing)} {
            error "OUT$j has no fundamental over the last $periods periods"
        }
        lappend fundamental $first
        lappend out [expr {100.0 * hypot($re2($j), $im2($j)) / $first}]
    }

    set common {}
    for {set k 0} {$k < 4} {incr k} {
        set m [expr {$k + 4}]
        set first [expr {hypot($re1($k) - $re1($m), $im1($k) - $im1($m))}]
        if {!($first > 0.1 * ([lindex $fundamental $k] + [lindex $fundamental $m]))} {
            error "pair OUT$k, OUT$m has no differential fundamental"
        }
        lappend common [expr {100.0 * hypot($re2($k) + $re2($m), $im2($k) + $im2($m)) / $first}]
    }

    return [dict create \
        h2_out_pct [tcl::mathfunc::max {*}$out] \
        h2_cm_pct [tcl::mathfunc::max {*}$common] \
        out $out common $common fundamental $fundamental]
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
