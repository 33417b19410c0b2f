# Production test in simulation: the replica read at DC at 27 C

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] trim.tcl]

namespace eval tester {}

# Text of a netlist with its .include files in place
proc tester::netlist_text {path {depth 0}} {
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    if {$depth > 8} {
        error "netlist $path: includes nest too deep"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set result ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> file]} {
            set file [file join [file dirname $path] $file]
            append result [tester::netlist_text $file [expr {$depth + 1}]] \n
        } else {
            append result $line \n
        }
    }
    return $result
}

# Blocks around the array that the netlist lacks. The array's own configuration
# lists lo_array alone, so its benches bring in the schematic buffers and bias.
proc tester::missing_cells {netlist} {
    set text [tester::netlist_text $netlist]
    if {![regexp -nocase -line {^\s*\.subckt\s+lo_array\s} $text]} {
        error "netlist $netlist has no lo_array"
    }
    set missing {}
    foreach cell {lo_buffer lo_bias} {
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $text]} {
            lappend missing $cell
        }
    }
    return $missing
}

# Supply, bias and LO pins as on the tester: powered, LO source quiet, outputs
# loaded by the mixer fixture so that every net has its real DC path.
proc tester::powered_top {trim_bits} {
    lassign $trim_bits t0 t1 t2 t3
    set lines {}
    lappend lines ".include [spice::netlist]"
    foreach cell [tester::missing_cells [spice::netlist]] {
        lappend lines ".include [file join [spice::root] cells $cell.spice]"
    }
    lappend lines ".include [file join [spice::root] cells/pawoctetlo.spice]"
    lappend lines ".include [file join [spice::root] benches/lo_source.spice]"
    lappend lines ".include [file join [spice::root] benches/mixer_load.spice]"
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines "ibias vdd ibias 50u"
    foreach bit [list $t0 $t1 $t2 $t3] pin {trim0 trim1 trim2 trim3} {
        lappend lines "v$pin ${pin}_drive 0 [expr {$bit ? "{vdd}" : "0"}]"
        lappend lines "r$pin ${pin}_drive $pin 1k"
    }
    lappend lines "xdut vdd 0 lop lon ibias trim0 trim1 trim2 trim3 rrep"
    lappend lines "+ out0 out1 out2 out3 out4 out5 out6 out7 pawoctetlo"
    foreach k {0 1 2 3} {
        lappend lines "xload$k out$k out[expr {$k + 4}] 0 mixer_load vmix={vmix}"
    }
    return [join $lines \n]
}

# Returns R/R_nom of the replica read at 27 C with the part powered at the
# corner's supply and the nominal code in the register.
proc tester::replica_ratio {dir} {
    set current [trim::test_current]
    set deck [file join $dir replica.sp]
    set fd [open $deck w]
    puts $fd "* replica read at 27 C"
    puts $fd [spice::header 27]
    puts $fd [tester::powered_top [trim::bits 7]]
    puts $fd "xsource lop lon 0 lo_source amp=0"
    puts $fd "iforce 0 rrep $current"
    puts $fd $spice::options
    puts $fd ".control"
    puts $fd "op"
    puts $fd "let replica_v = v(rrep)"
    puts $fd "echo \"replica_v = \$&replica_v\""
    puts $fd ".endc"
    puts $fd ".end"
    close $fd

    set volts [spice::value [spice::values [spice::run $deck]] replica_v]
    return [trim::ratio $volts $current]
}
