# Trimmed RC time constants of the array, measured by .ac on the whole top

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl tester.tcl]

namespace eval rc_trim {
    variable flo 2.75e9
    variable root $::root
    variable replica_units 8
    variable tau_nominal_ps {hp 139.6 lp 24.0 a1 62.4 a2 54.0 b1 62.4 b2 54.0}
    # rppd units in the filter's stage 1 and stage 2
    variable stage_units {- 2 3}
    # series resistor inside every cap_cmim, between PLUS and node 1
    variable cap_series_ohm 0.055
}

# Filter capacitors as {section name instance plate switch-side}. Branch k of
# a stage runs from input k-1 to output k.
proc rc_trim::ppf_capacitors {} {
    set list {}
    foreach path {a b} {
        set ppf xdut.xarray.xppf_$path
        set inputs [list $ppf.n1 xdut.xarray.vcm $ppf.n3 xdut.xarray.vcm]
        for {set k 1} {$k <= 4} {incr k} {
            set previous [expr {($k + 2) % 4}]
            lappend list ${path}1 c_${path}1_$k $ppf.xc1_$k [lindex $inputs $previous] $ppf.m$k
            lappend list ${path}2 c_${path}2_$k $ppf.xc2_$k $ppf.m[expr {$previous + 1}] $ppf.o$k
        }
    }
    return $list
}

proc rc_trim::deck {dir code temp} {
    variable flo
    variable cap_series_ohm
    set deck [file join $dir rc_trim_c${code}_t[string map {- m} $temp].sp]
    set fd [open $deck w]
    puts $fd "* rc_trim: code $code"
    puts $fd [spice::header $temp]
    puts $fd [tester::powered_top [trim::bits $code]]
    puts $fd "xsource lop lon 0 lo_source amp=0 acmag=1"
    puts $fd "iforce 0 rrep [trim::test_current]"
    puts $fd $spice::options
    puts $fd ".control"
    puts $fd "op"
    puts $fd "let replica_v = v(rrep)"
    puts $fd "echo \"replica_v = \$&replica_v\""
    puts $fd "ac lin 1 $flo $flo"
    puts $fd "let omega = 2*pi*$flo"

    # shifter, from the phase at each pin
    foreach side {p n} {
        puts $fd "let hp_$side = ph(v(xdut.hp$side)/v(lo$side))"
        puts $fd "let tau_hp_$side = 1/(tan(hp_$side)*omega)"
        puts $fd "let lp_$side = ph(v(xdut.lp$side)/v(lo$side))"
        puts $fd "let tau_lp_$side = -tan(lp_$side)/omega"
        puts $fd "echo \"shifter_hp_$side = \$&tau_hp_$side\""
        puts $fd "echo \"shifter_lp_$side = \$&tau_lp_$side\""
    }

    # filter capacitors, from the current through each kit capacitor's 55 mohm
    # Only the fixed part and the bits that are on carry current from plate to
    # switch side. An off bit's current leaves through its switch's junction and
    # gate to VSS, a shunt on the plate node that does not move the filter's null.
    set series [list xfixed]
    foreach bit {0 1 2 3} level [trim::bits $code] {
        if {$level} {
            lappend series xcap$bit
        }
    }
    foreach {section name instance plate switch} [rc_trim::ppf_capacitors] {
        set terms {}
        foreach cap $series {
            lappend terms "(v($plate)-v($instance.$cap.1))"
        }
        puts $fd "let current = ([join $terms +])/$cap_series_ohm"
        puts $fd "let $name = imag(current/(v($plate)-v($switch)))/omega"
        puts $fd "echo \"$name = \$&$name\""
    }
    puts $fd ".endc"
    puts $fd ".end"
    close $fd
    return $deck
}

# Time constants in ps as a dict: section -> list of one value per side or branch,
# and the unit resistance read from the replica at the deck's temperature.
proc rc_trim::measure {dir code temp} {
    variable replica_units
    variable stage_units
    set values [spice::values [spice::run [rc_trim::deck $dir $code $temp]]]
    set unit_ohm [expr {[spice::value $values replica_v] / [trim::test_current] / $replica_units}]

    set taus [dict create unit_ohm $unit_ohm]
    foreach side {p n} {
        dict lappend taus hp [expr {[spice::value $values shifter_hp_$side] * 1e12}]
        dict lappend taus lp [expr {[spice::value $values shifter_lp_$side] * 1e12}]
    }
    foreach {section name instance plate switch} [rc_trim::ppf_capacitors] {
        set units [lindex $stage_units [string index $section end]]
        set farad [spice::value $values $name]
        if {$farad <= 0} {
            error "capacitance of $instance is $farad F"
        }
        dict lappend taus $section [expr {$units * $unit_ohm * $farad * 1e12}]
    }
    return $taus
}

# Worst value of each section and the largest error in %
proc rc_trim::worst {taus} {
    variable tau_nominal_ps
    set result [dict create tau_err_pct 0.0]
    dict for {section nominal} $tau_nominal_ps {
        set worst ""
        foreach tau [dict get $taus $section] {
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
