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

# Supply, bias and LO pins as on the tester, LO source quiet, outputs loaded by
# the mixer fixture so that every net has its real DC path. The supply is
# powered, bias_off (IBIAS source open, so lo_bias starves both tails) or
# unpowered (VDD, IBIAS and the trim pins held at 0 V). The chip's VSS pin
# goes to node vss, which a bench may put behind a return resistance.
proc tester::powered_top {trim_bits {supply powered} {vss 0}} {
    if {$supply ni {powered bias_off unpowered}} {
        error "supply must be powered, bias_off or unpowered, not \"$supply\""
    }
    lassign $trim_bits t0 t1 t2 t3
    set rail [expr {$supply eq "unpowered" ? "0" : "{vdd}"}]
    set lines {}
    lappend lines ".include [spice::netlist]"
    foreach cell [tester::missing_cells [spice::netlist]] {
        lappend lines ".include [file join [spice::root] cells $cell.spice]"
    }
    lappend lines ".include [file join [spice::root] cells/pawoctetlo.spice]"
    lappend lines ".include [file join [spice::root] benches/lo_source.spice]"
    lappend lines ".include [file join [spice::root] benches/mixer_load.spice]"
    lappend lines "vdd vdd 0 $rail"
    lappend lines "ibias vdd ibias [expr {$supply eq "powered" ? "50u" : "0"}]"
    foreach bit [list $t0 $t1 $t2 $t3] pin {trim0 trim1 trim2 trim3} {
        lappend lines "v$pin ${pin}_drive 0 [expr {$bit ? $rail : "0"}]"
        lappend lines "r$pin ${pin}_drive $pin 1k"
    }
    lappend lines "xdut vdd $vss lop lon ibias trim0 trim1 trim2 trim3 rrep"
    lappend lines "+ out0 out1 out2 out3 out4 out5 out6 out7 pawoctetlo"
    foreach k {0 1 2 3} {
        lappend lines "xload$k out$k out[expr {$k + 4}] 0 mixer_load vmix={vmix}"
    }
    return [join $lines \n]
}

# Replica read at 27 C, the test current forced from the tester's ground into
# RREP and the voltage taken against that ground. We read the part unpowered,
# because any supply current returns through the VSS that the replica's bottom
# end shares: 7 mA of buffers powered, and still 0.16 to 0.27 mA of VCM divider
# and VB feed with IBIAS off. A bench can put return_ohm between the VSS pin and
# the tester's ground. Returns the voltage and the current in that return.
proc tester::replica_read {dir {return_ohm 0} {supply unpowered}} {
    if {![string is double -strict $return_ohm] || !($return_ohm >= 0)} {
        error "return resistance must be 0 or more ohm, not \"$return_ohm\""
    }
    set current [trim::test_current]
    set deck [file join $dir replica_${supply}_[string map {. p} $return_ohm]ohm.sp]
    set fd [open $deck w]
    puts $fd "* replica read at 27 C, $supply, $return_ohm ohm in the VSS return"
    puts $fd [spice::header 27]
    puts $fd [tester::powered_top [trim::bits 7] $supply vss_pin]
    if {$return_ohm > 0} {
        puts $fd "vreturn vss_pin vss_return 0"
        puts $fd "rreturn vss_return 0 $return_ohm"
    } else {
        puts $fd "vreturn vss_pin 0 0"
    }
    puts $fd "xsource lop lon 0 lo_source amp=0"
    puts $fd "iforce 0 rrep $current"
    puts $fd $spice::options
    puts $fd ".control"
    puts $fd "op"
    puts $fd "let replica_v = v(rrep)"
    puts $fd "let return_i = i(vreturn)"
    puts $fd "echo \"replica_v = \$&replica_v\""
    puts $fd "echo \"return_i = \$&return_i\""
    puts $fd ".endc"
    puts $fd ".end"
    close $fd

    set values [spice::values [spice::run $deck]]
    return [dict create volts [spice::value $values replica_v] \
        return_a [spice::value $values return_i] amps $current]
}

# R/R_nom of the replica as the production test reads it
proc tester::replica_ratio {dir {return_ohm 0} {supply unpowered}} {
    set read [tester::replica_read $dir $return_ohm $supply]
    return [trim::ratio [dict get $read volts] [dict get $read amps]]
}
