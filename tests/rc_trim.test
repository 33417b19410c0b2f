# Tests of the rc_trim measurement on networks of known time constants

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches rc_trim.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# "ok", or the first value outside a relative tolerance
proc near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "got [llength $values] values, expected [llength $expected]"
    }
    foreach value $values target $expected {
        if {![string is double -strict $value] || abs($value / $target - 1) > $tolerance} {
            return "got $value, expected $target within [expr {$tolerance * 100}] %"
        }
    }
    return ok
}

proc injected {} {
    return [dict create a [raw::read [case rc_null_a.raw]] b [raw::read [case rc_null_b.raw]]]
}

proc known {{sweep rc_null_sweep.raw}} {
    return [rc_trim::taus [raw::read [case rc_null_shifter.raw]] [raw::read [case $sweep]] \
        [injected]]
}

# the four outputs of one stage of one filter in a sweep, a frequency at a time
proc stage {plot path node} {
    set nodes {}
    foreach a [rc_trim::vector $plot ${path}_${node}1] b [rc_trim::vector $plot ${path}_${node}2] \
            c [rc_trim::vector $plot ${path}_${node}3] d [rc_trim::vector $plot ${path}_${node}4] {
        lappend nodes $a $b $c $d
    }
    return $nodes
}

# Shifter branches: p and n sides differ, so a swapped side shows
test rc-trim-shifter {high and low pass from the phase at the gate} -body {
    set taus [known]
    near [concat [dict get $taus hp] [dict get $taus lp]] {139.6 150 24 26} 1e-4
} -result ok
test rc-trim-shifter-lag {a lagging branch read as a high pass fails} -body {
    rc_trim::branch_tau hp 2.75e9 {1 0} {0.5 -0.5}
} -returnCodes error -match glob -result {high-pass phase -45.00 degrees is not a lead*}
test rc-trim-shifter-lead {a leading branch read as a low pass fails} -body {
    rc_trim::branch_tau lp 2.75e9 {1 0} {0.5 0.5}
} -returnCodes error -match glob -result {low-pass phase 45.00 degrees is not a lag*}

# Filters: the nulls of both stages, filter b's second stage with branches 1
# and 3 5 % above 2 and 4. Its leak moves stage 1's null by 0.2 %.
test rc-trim-filters {stage nulls of two filters} -body {
    set taus [known]
    list [near [lmap section {a1 a2 b2} {dict get $taus $section}] {62.4 54 46.125} 1e-3] \
        [near [dict get $taus b1] 70 5e-3]
} -result {ok ok}
test rc-trim-one-drive {one drive alone refuses the uneven stage} -body {
    set plot [raw::read [case rc_null_sweep.raw]]
    set frequencies [lmap value [rc_trim::vector $plot frequency] {lindex $value 0}]
    rc_trim::stage_tau $frequencies [stage $plot b m] [stage $plot b o]
} -returnCodes error -match glob -result {no null*}
test rc-trim-reversed {a filter of the other rotation has no null} -body {
    known rc_null_reversed.raw
} -returnCodes error -match glob -result {filter a, stage 1: no null*}
# One stage driven from one input pair, with coupling c across each resistor
# and a load to ground, as drawn: the null's frequency holds, its floor is w*c*R/2
proc coupled_stage {r c coupling load {drive {{1 0} {0 0} {-1 0} {0 0}}}} {
    set frequencies {}
    set inputs {}
    set outputs {}
    set pi [expr {acos(-1)}]
    for {set i 0} {$i <= 80} {incr i} {
        set f [expr {1.5e9 + $i * 25e6}]
        set w [expr {2 * $pi * $f}]
        set across [list [expr {1.0 / $r}] [expr {$w * $coupling}]]
        set cap [list 0 [expr {$w * $c}]]
        set total [list [expr {1.0 / $r}] [expr {$w * ($coupling + $c + $load)}]]
        lappend frequencies $f
        lappend inputs {*}$drive
        for {set k 0} {$k < 4} {incr k} {
            set own [rc_trim::multiply $across [lindex $drive $k]]
            set previous [rc_trim::multiply $cap [lindex $drive [expr {($k + 3) % 4}]]]
            lappend outputs [rc_trim::divide [list [expr {[lindex $own 0] + [lindex $previous 0]}] \
                [expr {[lindex $own 1] + [lindex $previous 1]}]] $total]
        }
    }
    return [list $frequencies $inputs $outputs]
}
test rc-trim-coupled {coupling across the resistors leaves the null in place} -body {
    near [expr {[rc_trim::stage_tau {*}[coupled_stage 445 140e-15 3e-15 15e-15]] * 1e12}] \
        62.3 1e-3
} -result ok
test rc-trim-coupled-floor {a floor over 5 % of the passed sequence fails} -body {
    rc_trim::stage_tau {*}[coupled_stage 445 140e-15 20e-15 15e-15]
} -returnCodes error -match glob -result {no null: the rejected sequence is still 0.07* of the passed*}
test rc-trim-missing-vector {a missing output fails} -body {
    known rc_null_no_o3.raw
} -returnCodes error -match glob -result {plot * has no vector a_o3}
test rc-trim-truncated {a truncated sweep fails} -body {
    known rc_null_truncated.raw
} -returnCodes error -match glob -result {raw file * is truncated*}
test rc-trim-missing-file {a missing sweep fails} -body {
    known rc_null_absent.raw
} -returnCodes error -match glob -result {raw file * does not exist}
test rc-trim-missing-drive {a filter without its second drive fails} -body {
    rc_trim::taus [raw::read [case rc_null_shifter.raw]] [raw::read [case rc_null_sweep.raw]] \
        [dict remove [injected] b]
} -returnCodes error -result {no sweep with a test current into filter b}
test rc-trim-plot-frequency {a shifter plot at another frequency fails} -body {
    rc_trim::taus [raw::read [case rc_null_sweep.raw]] [raw::read [case rc_null_sweep.raw]] \
        [injected]
} -returnCodes error -match glob -result {shifter plot is at * Hz, not 2.75e9}

# Null search on a synthetic ratio (f0 - f)/1 GHz with an imaginary floor
proc line {f0 floor} {
    set frequencies {}
    set response {}
    for {set i 0} {$i <= 40} {incr i} {
        set f [expr {2.0e9 + $i * 25e6}]
        lappend frequencies $f
        lappend response [list [expr {($f0 - $f) / 1e9}] $floor]
    }
    return [list $frequencies $response]
}
test rc-trim-null {the null between two points} -body {
    near [rc_trim::sequence_null {*}[line 2.6123e9 0.02]] [expr {1 / (2 * acos(-1) * 2.6123e9)}] 1e-9
} -result ok
test rc-trim-null-edge {a null beyond the sweep fails} -body {
    rc_trim::sequence_null {*}[line 1.9e9 0]
} -returnCodes error -match glob -result {no null inside*}
test rc-trim-null-shallow {a ratio whose floor stays high fails} -body {
    rc_trim::sequence_null {*}[line 2.6e9 0.1]
} -returnCodes error -match glob -result {no null: the rejected sequence is still 0.1 of*}
test rc-trim-null-short {two points are too few} -body {
    rc_trim::sequence_null {1e9 2e9} {{1 0} {-1 0}}
} -returnCodes error -match glob -result {null search needs three or more points*}

# Two drives of one coupled stage: one pair in antiphase, then the other pair
proc coupled_two {r c coupling load} {
    lassign [coupled_stage $r $c $coupling $load] frequencies inputs outputs
    lassign [coupled_stage $r $c $coupling $load {{0 0} {1 0} {0 0} {-1 0}}] - other_inputs \
        other_outputs
    return [list $frequencies $inputs $outputs $other_inputs $other_outputs]
}
test rc-trim-coupled-two {two drives read the coupled stage at its time constant} -body {
    near [expr {[rc_trim::stage_tau_two {*}[coupled_two 445 140e-15 3e-15 15e-15]] * 1e12}] \
        62.3 1e-3
} -result ok
test rc-trim-coupled-two-floor {two drives refuse a floor over 5 % too} -body {
    rc_trim::stage_tau_two {*}[coupled_two 445 140e-15 20e-15 15e-15]
} -returnCodes error -match glob -result {no null: the rejected sequence is still 0.07* of the passed*}

# Worst section, unequal values in both orders
foreach {name order} {first {138.0 141.0} last {141.0 138.0}} {
    test rc-trim-worst-$name "the larger error wins, $name" -body {
        set result [rc_trim::worst [dict create hp $order lp 24.1 a1 62.4 a2 54.0 b1 62.0 b2 54.5]]
        list [dict get $result tau_hp_ps] [format %.4f [dict get $result tau_err_pct]]
    } -result {138.0 1.1461}
}
test rc-trim-worst-sign {a low and a high section of equal error} -body {
    set result [rc_trim::worst [dict create hp 139.6 lp 24.0 a1 59.28 a2 56.16 b1 62.4 b2 54.0]]
    format %.3f [dict get $result tau_err_pct]
} -result 5.000
test rc-trim-worst-missing {a missing section fails} -body {
    rc_trim::worst [dict create hp 139.6 lp 24.0 a1 62.4 a2 54.0 b1 62.4]
} -returnCodes error -result {no time constant for section b2}
test rc-trim-worst-garbled {a value that is no number fails} -body {
    rc_trim::worst [dict create hp 139.6 lp 24.0x a1 62.4 a2 54.0 b1 62.4 b2 54.0]
} -returnCodes error -result {time constant "24.0x" of section lp is not positive}

# Nets of the array in the schematic and extracted flat
proc cells {name} {
    return [netlist::read [list [case netlist_$name.spice]]]
}
test rc-trim-net-hierarchical {a filter net through its instance} -body {
    set cells [cells hierarchical]
    list [netlist::net_path $cells lo_array xppf_a_m1] [netlist::net_path $cells lo_array xppf_b_m1]
} -result {xppf_a.m1 xppf_b.m1}
test rc-trim-net-port {a child's port is the parent's net} -body {
    netlist::net_path [cells hierarchical] lo_array xppf_b_out1
} -result out1
test rc-trim-net-flat {the same nets extracted flat} -body {
    set cells [cells flat]
    list [netlist::net_path $cells lo_array xppf_a_m1] [netlist::net_path $cells lo_array XPPF_B_M1]
} -result {xppf_a_m1 xppf_b_m1}
foreach {name net} {hierarchical xppf_a_m2 flat xppf_c_m1} {
    test rc-trim-net-missing-$name "an absent net fails ($name)" -body {
        netlist::net_path [cells $name] lo_array $net
    } -returnCodes error -result "net $net is not in lo_array"
}
test rc-trim-net-no-array {a netlist without the array fails} -body {
    netlist::net_path [cells no_array] lo_array xppf_a_m1
} -returnCodes error -result {netlist has no subcircuit lo_array}

# Blocks around the array
test rc-trim-cells-missing {the array alone needs the buffers and bias} -body {
    list [tester::missing_cells [case netlist_hierarchical.spice]] \
        [tester::missing_cells [case netlist_flat.spice]]
} -result {{lo_buffer lo_bias} lo_bias}
test rc-trim-cells-no-array {a netlist without the array fails} -body {
    tester::missing_cells [case netlist_no_array.spice]
} -returnCodes error -match glob -result {netlist * has no lo_array}

cleanupTests
