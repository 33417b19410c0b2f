# Trimmed RC time constants of the array, read from its own .ac response

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl tester.tcl]
source [file join $root tcl rawfile.tcl]
source [file join [file dirname [info script]] netlist.tcl]

namespace eval rc_trim {
    variable flo 2.75e9
    variable replica_units 8
    variable tau_nominal_ps {hp 139.6 lp 24.0 a1 62.4 a2 54.0 b1 62.4 b2 54.0}

    # nulls of every code at the resistor and capacitor corners, 1.8 to 4.3 GHz
    variable sweep {1.35e9 5.55e9 211}

    # Test current into nodes 1 and 3 of a filter's first stage, in antiphase,
    # for a second drive of its second stage
    variable injections {a {xppf_a_m1 xppf_a_m3} b {xppf_b_m1 xppf_b_m3}}

    # Nets that the drawn array labels, named as the flattened schematic net
    variable labels {
        xppf_a_m1 xppf_a_m2 xppf_a_m3 xppf_a_m4 xppf_a_o1 xppf_a_o2 xppf_a_o3 xppf_a_o4
        xppf_b_m1 xppf_b_m2 xppf_b_m3 xppf_b_m4 xppf_b_o1 xppf_b_o2 xppf_b_o3 xppf_b_o4
    }
}

# Complex arithmetic on {re im} pairs
proc rc_trim::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by a zero phasor"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# Component of four branch voltages in the sequence that a stage rejects. Branch
# k takes its resistor from input k and its capacitor from input k-1, so the
# sequence v(k-1) = j*v(k) cancels at w*R*C = 1: v1 + j*v2 - v3 - j*v4.
proc rc_trim::rejected {v1 v2 v3 v4} {
    lassign $v1 r1 i1
    lassign $v2 r2 i2
    lassign $v3 r3 i3
    lassign $v4 r4 i4
    return [list [expr {$r1 - $i2 - $r3 + $i4}] [expr {$i1 + $r2 - $i3 - $r4}]]
}

# Component in the sequence that a stage passes: v1 - j*v2 - v3 + j*v4
proc rc_trim::passed {v1 v2 v3 v4} {
    lassign $v1 r1 i1
    lassign $v2 r2 i2
    lassign $v3 r3 i3
    lassign $v4 r4 i4
    return [list [expr {$r1 + $i2 - $r3 - $i4}] [expr {$i1 - $r2 - $i3 + $r4}]]
}

proc rc_trim::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc rc_trim::subtract {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# Time constant in s from a stage's rejected-sequence transfer over its
# passed-sequence transfer, a frequency at a time: where the ratio's real part
# changes sign. At w*R*C = 1 the ratio is j*w*c*R/2, where c is the drawn
# coupling across each resistor, so the drawn array has no true null, only a
# small imaginary floor (about 0.02 at stage 1). Symmetric loads cancel in the
# ratio.
proc rc_trim::sequence_null {frequencies response} {
    if {[llength $frequencies] < 3 || [llength $response] != [llength $frequencies]} {
        error "null search needs three or more points, one response a frequency"
    }
    for {set i 0} {$i < [llength $response] - 1} {incr i} {
        lassign [lindex $response $i] ar ai
        lassign [lindex $response $i+1] br bi
        if {!($ar > 0 && $br <= 0)} {
            continue
        }
        if {hypot($ar, $ai) > 0.5 || hypot($br, $bi) > 0.5} {
            error "no null: the rejected sequence passes the stage where its real part\
                changes sign"
        }
        set t [expr {$ar / ($ar - $br)}]
        set floor [expr {abs($ai + $t * ($bi - $ai))}]
        if {$floor > 0.05} {
            error "no null: the rejected sequence is still [format %.3g $floor] of the\
                passed one at its null"
        }
        set low [lindex $frequencies $i]
        set high [lindex $frequencies $i+1]
        return [expr {1.0 / (2 * acos(-1) * ($low + $t * ($high - $low)))}]
    }
    error "no null inside [lindex $frequencies 0] to [lindex $frequencies end] Hz"
}

# Time constant of a polyphase stage from one drive. Inputs and outputs are
# lists of four complex voltages a frequency.
proc rc_trim::stage_tau {frequencies inputs outputs} {
    set response {}
    foreach {a b c d} $inputs {e f g h} $outputs {
        set rejected [rc_trim::divide [rc_trim::rejected $e $f $g $h] [rc_trim::rejected $a $b $c $d]]
        set passed [rc_trim::divide [rc_trim::passed $e $f $g $h] [rc_trim::passed $a $b $c $d]]
        lappend response [rc_trim::divide $rejected $passed]
    }
    return [rc_trim::sequence_null $frequencies $response]
}

# The same from two drives whose inputs mix the two sequences differently.
# Branches that differ two by two (1 and 3 against 2 and 4) leak each sequence
# into the other. The two drives give the leaks apart, and the ratio of the two
# sequences' own transfers is read as above, at the stage's mean time constant.
proc rc_trim::stage_tau_two {frequencies inputs outputs other_inputs other_outputs} {
    set response {}
    foreach {a b c d} $inputs {e f g h} $outputs {i j k l} $other_inputs {m n o p} $other_outputs {
        set rejected_in [rc_trim::rejected $a $b $c $d]
        set passed_in [rc_trim::passed $a $b $c $d]
        set rejected_out [rc_trim::rejected $e $f $g $h]
        set passed_out [rc_trim::passed $e $f $g $h]
        set other_rejected_in [rc_trim::rejected $i $j $k $l]
        set other_passed_in [rc_trim::passed $i $j $k $l]
        set other_rejected_out [rc_trim::rejected $m $n $o $p]
        set other_passed_out [rc_trim::passed $m $n $o $p]

        # out = own * in + leak * other sequence's in, for both drives
        set determinant [rc_trim::subtract [rc_trim::multiply $rejected_in $other_passed_in] \
            [rc_trim::multiply $other_rejected_in $passed_in]]
        set rejected [rc_trim::divide [rc_trim::subtract \
            [rc_trim::multiply $rejected_out $other_passed_in] \
            [rc_trim::multiply $other_rejected_out $passed_in]] $determinant]
        set passed [rc_trim::divide [rc_trim::subtract \
            [rc_trim::multiply $other_passed_out $rejected_in] \
            [rc_trim::multiply $passed_out $other_rejected_in]] $determinant]
        lappend response [rc_trim::divide $rejected $passed]
    }
    return [rc_trim::sequence_null $frequencies $response]
}

# Time constant of a shifter branch in s from its phase at the gate against the
# pin: a high pass leads by atan(1/(w*tau)), a low pass lags by atan(w*tau).
proc rc_trim::branch_tau {kind frequency pin gate} {
    lassign [rc_trim::divide $gate $pin] re im
    set omega [expr {2 * acos(-1) * $frequency}]
    set phase [expr {atan2($im, $re)}]
    set quarter [expr {acos(-1) / 2}]
    switch -- $kind {
        hp {
            if {!($phase > 0 && $phase < $quarter)} {
                error "high-pass phase [format %.2f [expr {$phase / $quarter * 90}]] degrees\
                    is not a lead under 90"
            }
            return [expr {1.0 / ($omega * tan($phase))}]
        }
        lp {
            if {!($phase < 0 && $phase > -$quarter)} {
                error "low-pass phase [format %.2f [expr {$phase / $quarter * 90}]] degrees\
                    is not a lag under 90"
            }
            return [expr {-tan($phase) / $omega}]
        }
        default {
            error "branch kind must be hp or lp, not \"$kind\""
        }
    }
}

# A vector of a plot; ngspice writes a let vector x as v(x)
proc rc_trim::vector {plot name} {
    set data [dict get $plot data]
    foreach key [list $name v($name)] {
        if {[dict exists $data $key]} {
            return [dict get $data $key]
        }
    }
    error "plot \"[dict get $plot title]\" has no vector $name"
}

# Time constants in ps from a run's plots: the shifter at flo, the sweep with the
# LO, and a dict of one sweep a filter with a test current into that filter.
# Returns section -> list of values.
proc rc_trim::taus {shifter sweep injected} {
    variable flo
    set taus [dict create]

    set frequency [lindex [rc_trim::vector $shifter frequency] 0 0]
    if {abs($frequency / $flo - 1) > 1e-9} {
        error "shifter plot is at $frequency Hz, not $flo"
    }
    foreach side {p n} {
        set pin [lindex [rc_trim::vector $shifter lo$side] 0]
        foreach kind {hp lp} {
            set gate [lindex [rc_trim::vector $shifter $kind$side] 0]
            dict lappend taus $kind [expr {[rc_trim::branch_tau $kind $flo $pin $gate] * 1e12}]
        }
    }

    set frequencies [lmap value [rc_trim::vector $sweep frequency] {lindex $value 0}]
    foreach path {a b} {
        if {![dict exists $injected $path]} {
            error "no sweep with a test current into filter $path"
        }
        set here [lmap value [rc_trim::vector [dict get $injected $path] frequency] {
            lindex $value 0
        }]
        if {$here ne $frequencies} {
            error "the sweeps of filter $path have other frequencies"
        }
    }
    foreach {path plus minus} {a ap an b bp bn} {
        set drive {}
        foreach p [rc_trim::vector $sweep $plus] n [rc_trim::vector $sweep $minus] {
            # the second input pair of stage 1 is VCM, which the sequence cancels
            lappend drive [list [expr {[lindex $p 0] - [lindex $n 0]}] \
                [expr {[lindex $p 1] - [lindex $n 1]}]] {0 0} {0 0} {0 0}
        }
        foreach plot [list $sweep [dict get $injected $path]] name {lo injected} {
            foreach stage {m o} {
                set nodes($name,$stage) {}
                foreach a [rc_trim::vector $plot ${path}_${stage}1] \
                        b [rc_trim::vector $plot ${path}_${stage}2] \
                        c [rc_trim::vector $plot ${path}_${stage}3] \
                        d [rc_trim::vector $plot ${path}_${stage}4] {
                    lappend nodes($name,$stage) $a $b $c $d
                }
            }
        }
        if {[catch {rc_trim::stage_tau $frequencies $drive $nodes(lo,m)} tau]} {
            error "filter $path, stage 1: $tau"
        }
        dict lappend taus ${path}1 [expr {$tau * 1e12}]
        if {[catch {rc_trim::stage_tau_two $frequencies $nodes(lo,m) $nodes(lo,o) \
                $nodes(injected,m) $nodes(injected,o)} tau]} {
            error "filter $path, stage 2: $tau"
        }
        dict lappend taus ${path}2 [expr {$tau * 1e12}]
    }
    return $taus
}

proc rc_trim::stem {dir code temp} {
    return [file join $dir rc_trim_c${code}_t[string map {- m} $temp]]
}

# The labelled filter nodes as name and vector pairs (a_m1 v(...)), with the
# array instance at the hierarchical path prefix; cells is the netlist as read
proc rc_trim::saved_nodes {cells prefix} {
    variable labels
    set save {}
    foreach net $labels {
        regexp {^xppf_(.)_(.*)$} $net -> path node
        lappend save "${path}_$node" "v($prefix[netlist::net_path $cells lo_array $net])"
    }
    return $save
}

# The test-current sources of each filter, on the nodes that save names, off
# until a run turns them on
proc rc_trim::injection_sources {fd save} {
    variable injections
    set paths [dict create]
    foreach {name vector} $save {
        dict set paths $name [string range $vector 2 end-1]
    }
    dict for {path nets} $injections {
        lassign [lmap net $nets {dict get $paths [regsub {^xppf_} $net {}]}] plus minus
        puts $fd "iinject_${path}_p 0 $plus dc 0 ac 0"
        puts $fd "iinject_${path}_n $minus 0 dc 0 ac 0"
    }
}

# The sweep with the LO, then with the test current into each filter and the LO
# quiet, each written to STEM_DRIVE.raw. Returns the sources left on.
proc rc_trim::injection_runs {fd save stem} {
    variable sweep
    variable injections
    lassign $sweep start stop points
    set quiet {v.xsource.vp v.xsource.vn}
    foreach drive [list sweep {*}[dict keys $injections]] {
        if {$drive ne "sweep"} {
            foreach source $quiet {
                puts $fd "alter @$source\[acmag\] = 0"
            }
            set quiet [list iinject_${drive}_p iinject_${drive}_n]
            foreach source $quiet {
                puts $fd "alter @$source\[acmag\] = 1m"
            }
        }
        puts $fd "ac lin $points $start $stop"
        foreach {name vector} $save {
            puts $fd "let $name = $vector"
        }
        puts $fd "write ${stem}_$drive.raw [dict keys $save]"
    }
    return $quiet
}

proc rc_trim::deck {dir code temp} {
    variable flo

    set cells [netlist::read [list [spice::netlist]]]
    set save [rc_trim::saved_nodes $cells xdut.xarray.]
    foreach pin {hpp hpn lpp lpn ap an bp bn} {
        lappend save $pin v(xdut.$pin)
    }

    set stem [rc_trim::stem $dir $code $temp]
    set deck $stem.sp
    set fd [open $deck w]
    puts $fd "* rc_trim: code $code"
    puts $fd [spice::header $temp]
    puts $fd [tester::powered_top [trim::bits $code]]
    puts $fd "xsource lop lon 0 lo_source amp=0 acmag=1"
    puts $fd "iforce 0 rrep [trim::test_current]"
    rc_trim::injection_sources $fd $save
    puts $fd $spice::options
    puts $fd ".control"
    puts $fd "op"
    puts $fd "let replica_v = v(rrep)"
    puts $fd "echo \"replica_v = \$&replica_v\""
    puts $fd "set filetype=binary"

    puts $fd "ac lin 1 $flo $flo"
    puts $fd "let lop = v(lop)"
    puts $fd "let lon = v(lon)"
    foreach pin {hpp hpn lpp lpn} {
        puts $fd "let $pin = v(xdut.$pin)"
    }
    puts $fd "write [file tail $stem]_shifter.raw lop lon hpp hpn lpp lpn"

    rc_trim::injection_runs $fd $save [file tail $stem]
    puts $fd ".endc"
    puts $fd ".end"
    close $fd
    return $deck
}

# Time constants in ps as a dict: section -> list of values, and the unit
# resistance read from the replica at the deck's temperature
proc rc_trim::measure {dir code temp} {
    variable replica_units
    variable injections
    set stem [rc_trim::stem $dir $code $temp]
    set drives [list shifter sweep {*}[dict keys $injections]]
    file delete {*}[lmap drive $drives {string cat ${stem}_$drive.raw}]
    set values [spice::values [spice::run [rc_trim::deck $dir $code $temp]]]
    set unit_ohm [expr {[spice::value $values replica_v] / [trim::test_current] / $replica_units}]
    set injected [dict create]
    foreach path [dict keys $injections] {
        dict set injected $path [raw::read ${stem}_$path.raw]
    }
    set taus [rc_trim::taus [raw::read ${stem}_shifter.raw] [raw::read ${stem}_sweep.raw] $injected]
    return [dict merge [dict create unit_ohm $unit_ohm] $taus]
}

# Worst value of each section and the largest error in %
proc rc_trim::worst {taus} {
    variable tau_nominal_ps
    set result [dict create tau_err_pct 0.0]
    dict for {section nominal} $tau_nominal_ps {
        if {![dict exists $taus $section] || [llength [dict get $taus $section]] == 0} {
            error "no time constant for section $section"
        }
        set worst ""
        foreach tau [dict get $taus $section] {
            if {![string is double -strict $tau] || !($tau > 0)} {
                error "time constant \"$tau\" of section $section is not positive"
            }
            set error [expr {abs($tau / $nominal - 1) * 100}]
            if {$worst eq "" || $error > $worst_error} {
                set worst $tau
                set worst_error $error
            }
        }
        dict set result tau_${section}_ps $worst
        if {$worst_error > [dict get $result tau_err_pct]} {
            dict set result tau_err_pct $worst_error
        }
    }
    return $result
}

proc rc_trim::main {} {
    set dir [spice::env SIGNOFF_DIR]
    set ratio [tester::replica_ratio $dir]
    set code [trim::code_for_ratio $ratio]
    set result [rc_trim::worst [rc_trim::measure $dir $code [spice::env SIGNOFF_TEMP]]]
    puts [format "code = %d" $code]
    foreach name {tau_err_pct tau_hp_ps tau_lp_ps tau_a1_ps tau_a2_ps tau_b1_ps tau_b2_ps} {
        puts [format "%s = %.3f" $name [dict get $result $name]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch rc_trim::main message]} {
        puts stderr "rc_trim: $message"
        exit 1
    }
}
