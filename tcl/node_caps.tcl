# Wiring and plate capacitance of the filter nodes, summed from an extracted netlist

namespace eval node_caps {
    variable scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# A SPICE value such as 1.2e-15, 0.47f or 3fF, in farad
proc node_caps::value {text} {
    variable scale
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$} \
            $text -> number suffix]} {
        error "not a capacitance: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# Net -> farad over the C elements of one subcircuit. A capacitor between two
# nets counts on both, so coupling is included.
proc node_caps::read {text {cell lo_array}} {
    set caps [dict create]
    set inside 0
    set found 0
    set number 0
    foreach line [split [string tolower $text] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "c"} {
            continue
        }
        if {[llength $words] < 4} {
            error "line $number: capacitor with no value: $line"
        }
        lassign $words name a b text
        if {[catch {value $text} farad]} {
            error "line $number: $farad"
        }
        foreach net [lsort -unique [list $a $b]] {
            if {[dict exists $caps $net]} {
                set farad_sum [expr {[dict get $caps $net] + $farad}]
            } else {
                set farad_sum $farad
            }
            dict set caps $net $farad_sum
        }
    }
    if {!$found} {
        error "no subcircuit $cell in the netlist"
    }
    return $caps
}

# Stages whose branches must match, as name -> nets
proc node_caps::stages {} {
    set stages [dict create]
    foreach path {xppf_a xppf_b} outputs {{out0 out2 out4 out6} {out1 out3 out5 out7}} {
        dict set stages ${path}_n [list ${path}_n1 ${path}_n3]
        foreach node {m o} {
            set nets {}
            foreach k {1 2 3 4} {
                lappend nets ${path}_$node$k
            }
            dict set stages ${path}_$node $nets
        }
        dict set stages ${path}_out $outputs
    }
    return $stages
}

# Node figures in fF: each node, the largest node and the widest spread in a stage
proc node_caps::figures {caps} {
    set nodes [dict create]
    set worst ""
    set spread 0.0
    set spread_stage ""
    dict for {stage nets} [stages] {
        set values {}
        foreach net $nets {
            if {![dict exists $caps $net]} {
                error "node $net has no capacitance in the netlist"
            }
            set femto [expr {[dict get $caps $net] * 1e15}]
            dict set nodes $net $femto
            lappend values $femto
            if {$worst eq "" || $femto > [dict get $nodes $worst]} {
                set worst $net
            }
        }
        set values [lsort -real $values]
        set width [expr {[lindex $values end] - [lindex $values 0]}]
        if {$spread_stage eq "" || $width > $spread} {
            set spread $width
            set spread_stage $stage
        }
    }
    return [dict create nodes $nodes worst $worst filter_node_ff [dict get $nodes $worst] \
        branch_spread_ff $spread spread_stage $spread_stage]
}
