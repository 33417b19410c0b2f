# Tests of the filter-node capacitance sums on small extracted netlists

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl node_caps.tcl]

proc case {name} {
    set fd [open [file join $::root tests cases $name]]
    set text [read $fd]
    close $fd
    return $text
}

proc figures {name} {
    return [node_caps::figures [node_caps::read [case $name]]]
}

proc rounded {value} {
    return [format %.4f $value]
}

# every node at 5 fF, then 1 fF more on one net of a stage
proc uniform {{extra {}}} {
    set caps [dict create]
    dict for {stage nets} [node_caps::stages] {
        foreach net $nets {
            dict set caps $net 5e-15
        }
    }
    dict for {net farad} $extra {
        dict set caps $net [expr {[dict get $caps $net] + $farad}]
    }
    return $caps
}

test values-1 "SPICE values with and without a scale and unit" -body {
    set values {}
    foreach text {1.5e-15 0.25f 3fF 2.0p 1meg} {
        lappend values [format %.4g [node_caps::value $text]]
    }
    return $values
} -result {1.5e-15 2.5e-16 3e-15 2e-12 1e+06}

test values-2 "a value with a stray letter fails" -body {
    node_caps::value 0.25x
} -returnCodes error -match glob -result "not a capacitance*"

test known-1 "coupling counts on both nets, other subcircuits are left out" -body {
    set nodes [dict get [figures node_caps_good.spice] nodes]
    list [rounded [dict get $nodes xppf_a_m2]] [rounded [dict get $nodes xppf_a_o3]] \
        [rounded [dict get $nodes xppf_a_m1]] [rounded [dict get $nodes out5]] \
        [rounded [dict get $nodes xppf_b_n3]] [dict size $nodes]
} -result {6.5000 6.5000 5.0000 5.2500 8.0000 28}

test known-2 "largest node and widest stage" -body {
    set figures [figures node_caps_good.spice]
    list [rounded [dict get $figures filter_node_ff]] [dict get $figures worst] \
        [rounded [dict get $figures branch_spread_ff]] [dict get $figures spread_stage]
} -result {8.0000 xppf_b_n3 3.0000 xppf_b_n}

test broken-1 "a garbled capacitor line fails" -body {
    figures node_caps_garbled.spice
} -returnCodes error -match glob -result "line *: not a capacitance: 0.25x"

test broken-2 "a missing node fails" -body {
    figures node_caps_missing.spice
} -returnCodes error -result "node xppf_b_o3 has no capacitance in the netlist"

test broken-3 "a netlist with no array fails" -body {
    node_caps::read "* empty\n.subckt lo_buffer A B\nC1 A B 1f\n.ends\n"
} -returnCodes error -result "no subcircuit lo_array in the netlist"

test broken-4 "a capacitor with no value fails" -body {
    node_caps::read ".subckt lo_array A B\nC1 A B\n.ends\n"
} -returnCodes error -match glob -result "line 2: capacitor with no value*"

test order-1 "the largest node is found first or last in its stage" -body {
    set first [node_caps::figures [uniform {xppf_a_m1 1e-15}]]
    set last [node_caps::figures [uniform {xppf_a_m4 1e-15}]]
    list [dict get $first worst] [rounded [dict get $first filter_node_ff]] \
        [dict get $last worst] [rounded [dict get $last filter_node_ff]]
} -result {xppf_a_m1 6.0000 xppf_a_m4 6.0000}

test order-2 "the widest stage is found first or last" -body {
    set first [node_caps::figures [uniform {xppf_a_n1 2e-15 out7 1e-15}]]
    set last [node_caps::figures [uniform {xppf_a_n1 1e-15 out7 2e-15}]]
    list [dict get $first spread_stage] [rounded [dict get $first branch_spread_ff]] \
        [dict get $last spread_stage] [rounded [dict get $last branch_spread_ff]]
} -result {xppf_a_n 2.0000 xppf_b_out 2.0000}

test order-3 "a low branch widens the spread as a high one does" -body {
    set caps [uniform {xppf_b_o2 -1.5e-15}]
    rounded [dict get [node_caps::figures $caps] branch_spread_ff]
} -result 1.5000

cleanupTests
