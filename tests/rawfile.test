# Tests of raw::read on synthetic, ngspice and broken files

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl rawfile.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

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

# Exact response of the RC deck (tau = 1 ns) to its 10 ps ramp at 1 ns
proc rc_step {t} {
    set start 1e-9
    set rise 1e-11
    set tau 1e-9
    if {$t <= $start} {
        return 0.0
    }
    if {$t <= $start + $rise} {
        set u [expr {$t - $start}]
        return [expr {($u - $tau * (1.0 - exp(-$u / $tau))) / $rise}]
    }
    return [expr {1.0 - $tau / $rise * (exp($rise / $tau) - 1.0) * exp(-($t - $start) / $tau)}]
}

proc rc_error {plot} {
    set worst 0.0
    foreach t [dict get $plot data time] v [dict get $plot data v(b)] {
        set worst [expr {max($worst, abs($v - [rc_step $t]))}]
    }
    return $worst
}

# Synthetic binary file
test raw-synthetic-header {header fields of a synthetic octet} -body {
    set plot [raw::read [case octet_even.raw]]
    list [dict get $plot plotname] [dict get $plot flags] [dict get $plot points] [dict get $plot names]
} -result {{Transient Analysis} real 641 {time v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)}}
test raw-synthetic-values {first and last rows of a synthetic octet} -body {
    set plot [raw::read [case octet_even.raw]]
    set period [expr {1.0 / 2.75e9}]
    set pi [expr {acos(-1)}]
    set out3 [expr {0.9 + 0.3 * sin(-(18.0 + 135.0) * $pi / 180.0)}]
    list [near [lindex [dict get $plot data time] end] [expr {16 * $period}] 1e-22] \
        [near [lindex [dict get $plot data v(out3)] 0] $out3 1e-12] \
        [near [lindex [dict get $plot data v(out7)] 0] [expr {1.8 - $out3}] 1e-12]
} -result {ok ok ok}

# Files written by ngspice; the transient must match the exact RC response
# within 0.1 mV (its own error is about 13 uV with 5 ps steps)
test raw-ngspice-binary {binary transient against the exact RC response} -body {
    set plot [raw::read [case rc_step_binary.raw]]
    list [dict get $plot names] [expr {[rc_error $plot] < 1e-4}] \
        [near [lindex [dict get $plot data v(a)] end] 1.0 1e-12]
} -result {{time v(a) v(b)} 1 ok}
test raw-ngspice-ascii {ASCII transient against the exact RC response} -body {
    set plot [raw::read [case rc_step_ascii.raw]]
    list [dict get $plot names] [expr {[rc_error $plot] < 1e-4}]
} -result {{time v(a) v(b)} 1}
test raw-ascii-binary {ASCII and binary files hold the same run} -body {
    set binary [raw::read [case rc_step_binary.raw]]
    set ascii [raw::read [case rc_step_ascii.raw]]
    list [expr {[dict get $binary points] == [dict get $ascii points]}] \
        [near [dict get $ascii data v(b)] [dict get $binary data v(b)] 1e-14] \
        [near [dict get $ascii data time] [dict get $binary data time] 1e-24]
} -result {1 ok ok}
# Largest distance of v(b) and R i(v1) from the exact AC response
proc ac_error {plot} {
    set pi [expr {acos(-1)}]
    set errors {}
    foreach f [dict get $plot data frequency] v [dict get $plot data v(b)] i [dict get $plot data i(v1)] {
        set w [expr {2.0 * $pi * [lindex $f 0] * 1e-9}]
        set re [expr {1.0 / (1.0 + $w * $w)}]
        set im [expr {-$w / (1.0 + $w * $w)}]
        lappend errors [expr {hypot([lindex $v 0] - $re, [lindex $v 1] - $im)}]
        lappend errors [expr {1e3 * hypot([lindex $i 0] + (1.0 - $re) / 1e3, [lindex $i 1] - $im / 1e3)}]
    }
    return [tcl::mathfunc::max {*}$errors]
}

test raw-two-plots {first of two plots, complex binary AC, against 1/(1 + jwRC)} -body {
    set plot [raw::read [case rc_two_plots.raw]]
    list [dict get $plot plotname] [dict get $plot flags] [dict get $plot points]  [dict get $plot names] [expr {[ac_error $plot] < 1e-9}]
} -result {{AC Analysis} complex 16 {frequency v(b) i(v1)} 1}
test raw-ac-ascii {complex ASCII AC against 1/(1 + jwRC)} -body {
    set plot [raw::read [case rc_ac_ascii.raw]]
    list [dict get $plot flags] [dict get $plot points] [expr {[ac_error $plot] < 1e-9}]
} -result {complex 16 1}

# Broken inputs
test raw-missing {missing file fails} -body {
    raw::read [case no_such_file.raw]
} -returnCodes error -match glob -result {*does not exist}
test raw-empty {empty file fails} -body {
    raw::read [case broken_empty.raw]
} -returnCodes error -match glob -result {*is empty}
test raw-truncated {file cut short by 1001 bytes fails} -body {
    raw::read [case broken_truncated.raw]
} -returnCodes error -match glob -result {*is truncated*}
test raw-short-data {last row cut short fails} -body {
    raw::read [case broken_short_data.raw]
} -returnCodes error -match glob -result {*is truncated*}
test raw-header-only {header without data fails} -body {
    raw::read [case broken_header_only.raw]
} -returnCodes error -match glob -result {*is truncated*}
test raw-ascii-truncated {ASCII file cut short fails} -body {
    raw::read [case broken_ascii_truncated.raw]
} -returnCodes error -match glob -result {*is truncated*}
test raw-garbled-points {non-numeric point count fails} -body {
    raw::read [case broken_garbled_points.raw]
} -returnCodes error -match glob -result {*bad count*}
test raw-misspelt-points {misspelt header key fails} -body {
    raw::read [case broken_misspelt_points.raw]
} -returnCodes error -match glob -result {*unknown header line "No. Pionts*}
test raw-no-variables-line {missing Variables: line fails} -body {
    raw::read [case broken_no_variables_line.raw]
} -returnCodes error -match glob -result {*variable line before Variables:*}
test raw-no-binary-line {missing Binary: line fails} -body {
    raw::read [case broken_no_binary_line.raw]
} -returnCodes error -match glob -result {*binary data before a Binary: or Values: line}
test raw-count-low {header counts fewer variables than listed} -body {
    raw::read [case broken_count_low.raw]
} -returnCodes error -match glob -result {*9 variables listed, header says 8}
test raw-count-high {header counts more variables than listed} -body {
    raw::read [case broken_count_high.raw]
} -returnCodes error -match glob -result {*9 variables listed, header says 10}
test raw-points-low {header counts fewer points than the data hold} -body {
    raw::read [case broken_points_low.raw]
} -returnCodes error -match glob -result {*data beyond 600 points}

cleanupTests
