# Tests of the model bench's measurement and fits

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches/model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# one .ac point at 2.75 GHz
proc plot {vectors} {
    set data [dict create frequency {{2.75e9 0}}]
    dict for {name value} $vectors {
        dict set data $name [list $value]
    }
    return [dict create title synthetic data $data]
}

# Sine on a jittered grid over twelve periods at 2.75 GHz
proc waveform {amplitude phase third third_phase} {
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi * 2.75e9}]
    expr {srand(7)}
    set times {}
    set values {}
    set time 0.0
    while {$time < 12 / 2.75e9} {
        lappend times $time
        lappend values [expr {$amplitude * cos($omega * $time + $phase * $pi / 180)
            + $third * cos(3 * $omega * $time + $third_phase * $pi / 180)}]
        set time [expr {$time + 1e-12 + 1e-12 * rand()}]
    }
    return [list $times $values]
}

test phasor-fundamental {amplitude and phase of the fundamental} -body {
    lassign [waveform 0.3 40 0.01 -70] times values
    set z [model::phasor $times $values 2.75e9 1]
    list [near [model::magnitude $z] 0.3 1e-4] [near [model::angle $z] 40 0.05]
} -result {1 1}

test phasor-third {amplitude and phase of the third harmonic} -body {
    lassign [waveform 0.3 40 0.01 -70] times values
    set z [model::phasor $times $values 2.75e9 3]
    list [near [model::magnitude $z] 0.01 1e-4] [near [model::angle $z] -70 0.5]
} -result {1 1}

test phasor-lag {a lagging sine gives a negative angle} -body {
    lassign [waveform 0.2 -25 0 0] times values
    near [model::angle [model::phasor $times $values 2.75e9 1]] -25 0.05
} -result 1

test phasor-short {a run shorter than ten periods fails} -body {
    lassign [waveform 0.3 0 0 0] times values
    model::phasor [lrange $times 0 100] [lrange $values 0 100] 2.75e9 1
} -returnCodes error -match glob -result {run is shorter than*}

# High-pass branch: series 800 fF into 152.6 ohm, 30 fF of wiring and the buffer
test fit-hp {series capacitor and gate wiring from a known branch} -body {
    set omega [expr {2 * acos(-1) * 2.75e9}]
    set r 152.6
    set buffer [list 1e-5 [expr {$omega * 70e-15}]]
    set node [model::cadd $buffer [list [expr {1.0 / $r}] [expr {$omega * 30e-15}]]]
    set series [list 0 [expr {$omega * 800e-15}]]
    set h [model::cdiv $series [model::cadd $series $node]]
    set pin {0.5 0}
    set gate [model::cmul $h $pin]
    set current [model::cmul $buffer $gate]
    set minus {-1 0}
    lassign [model::fit_hp [plot [list lop $pin lon [model::cmul $pin $minus] hpp $gate hpn [model::cmul $gate $minus] \
        i_hpp $current i_hpn [model::cmul $current $minus]]] $r] c_s c_node c_in
    list [near $c_s 800e-15 1e-18] [near $c_node 30e-15 1e-18] [near $c_in 70e-15 1e-18]
} -result {1 1 1}

# Low-pass branch: 3 pF blocking, 76.3 ohm, 300 fF shunt with its wiring
test fit-lp {shunt and blocking capacitors from a known branch} -body {
    set omega [expr {2 * acos(-1) * 2.75e9}]
    set r 76.3
    set buffer [list -2e-5 [expr {$omega * 70e-15}]]
    set node [model::cadd $buffer [list [expr {1.0 / 20e3}] [expr {$omega * 300e-15}]]]
    set series [list $r [expr {-1.0 / ($omega * 3e-12)}]]
    set h [model::cdiv {1 0} [model::cadd {1 0} [model::cmul $series $node]]]
    set pin {0.5 0}
    set gate [model::cmul $h $pin]
    set current [model::cmul $buffer $gate]
    set minus {-1 0}
    lassign [model::fit_lp [plot [list lop $pin lon [model::cmul $pin $minus] lpp $gate lpn [model::cmul $gate $minus] \
        i_lpp $current i_lpn [model::cmul $current $minus]]] $r] c_node c_block
    list [near $c_node 300e-15 1e-18] [near $c_block 3e-12 1e-16]
} -result {1 1}

test fit-hp-lag {a lagging high-pass branch fails} -body {
    model::fit_hp [plot {lop {0.5 0} lon {-0.5 0} hpp {0.2 -0.1} hpn {-0.2 0.1}
        i_hpp {0 1e-5} i_hpn {0 -1e-5}}] 152.6
} -returnCodes error -match glob -result {high-pass branch does not lead*}

test compare-worst {the worst pair and the model's own error, in both orders} -body {
    set model {45.1 44.8 45.0 45.0 45.0 45.0 45.0 45.1}
    set transistors {45.0 45.0 45.0 45.0 45.0 45.3 45.0 45.0}
    lassign [model::compare $model $transistors] worst own
    lassign [model::compare $transistors $model] back back_own
    list [near $worst 0.3 1e-9] [near $own 0.2 1e-9] [near $back 0.3 1e-9] [near $back_own 0.3 1e-9]
} -result {1 1 1 1}

test compare-sign {a difference keeps its sign} -body {
    lindex [model::compare {45.5 45 45 45 45 45 45 45} {45 45 45 45 45 45 45 45}] 2 0
} -result 0.5

test compare-count {seven steps fail} -body {
    model::compare {45 45 45 45 45 45 45} {45 45 45 45 45 45 45 45}
} -returnCodes error -result {expected eight steps from each side}

test compare-garbled {a step that is not a number fails} -body {
    model::compare {45 45 45 45 45 45 45 x} {45 45 45 45 45 45 45 45}
} -returnCodes error -match glob -result {step*is not a number}

test steps-line {the steps line is read from other output} -body {
    model::steps "replica_ratio = 1\nsteps: 44.9 45.1 44.9 45.1 44.9 45.1 44.9 45.1\n" test
} -result {44.9 45.1 44.9 45.1 44.9 45.1 44.9 45.1}

test steps-missing {a run without eight steps fails} -body {
    model::steps "steps: 44.9 45.1 44.9\n" test
} -returnCodes error -result {test printed no line of eight steps}

test number-suffix {capacitor values with and without a suffix} -body {
    list [near [model::number 1.5f] 1.5e-15 1e-27] [model::number 2.2e-15] \
        [near [model::number 3p] 3e-12 1e-24]
} -result {1 2.2e-15 1}

test number-garbled {a value that is not a number fails} -body {
    model::number 1.5q
} -returnCodes error -match glob -result {*is not a number}

cleanupTests
