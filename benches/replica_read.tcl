# Production replica read with 1 ohm between the chip's VSS pin and the tester's ground

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl tester.tcl]

set dir [spice::env SIGNOFF_DIR]
set return_ohm 1.0

# Each procedure is read on a clean return and on the shared one. The powered
# and bias_off reads are printed for contrast only.
proc read_both {dir supply return_ohm} {
    set clean [tester::replica_read $dir 0 $supply]
    set shared [tester::replica_read $dir $return_ohm $supply]
    set result [dict create]
    foreach name {clean shared} read [list $clean $shared] {
        set ratio [trim::ratio [dict get $read volts] [dict get $read amps]]
        dict set result ${name}_code [trim::code_for_ratio $ratio]
        dict set result ${name}_v [dict get $read volts]
    }
    dict set result shift_pct [expr {([dict get $result shared_v] / [dict get $result clean_v] - 1) * 100}]
    dict set result code_shift [expr {abs([dict get $result shared_code] - [dict get $result clean_code])}]
    dict set result return_ua [expr {[dict get $shared return_a] * 1e6}]
    return $result
}

if {[catch {
    foreach supply {unpowered bias_off powered} {
        set reads($supply) [read_both $dir $supply $return_ohm]
    }
} message]} {
    puts stderr "replica_read: $message"
    exit 1
}

set production $reads(unpowered)
puts "code = [dict get $production clean_code]"
puts "code_return = [dict get $production shared_code]"
puts "code_shift = [dict get $production code_shift]"
puts [format "read_shift_pct = %.4f" [dict get $production shift_pct]]
puts [format "return_ua = %.2f" [dict get $production return_ua]]
foreach supply {bias_off powered} {
    puts "${supply}_code_return = [dict get $reads($supply) shared_code]"
    puts "${supply}_code_shift = [dict get $reads($supply) code_shift]"
    puts [format "%s_read_shift_pct = %.4f" $supply [dict get $reads($supply) shift_pct]]
    puts [format "%s_return_ua = %.2f" $supply [dict get $reads($supply) return_ua]]
}
