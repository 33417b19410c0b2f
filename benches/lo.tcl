# Whole LO generator after production trim: phase, amplitude, swing, power, second harmonic
#
# Usage: tclsh benches/lo.tcl ?--untrimmed?
# Run by signoff once per corner, frequency and mismatch sample.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tcl/tester.tcl
source tcl/rawfile.tcl
source tcl/measure.tcl

set untrimmed [expr {"--untrimmed" in $argv}]
set dir [spice::env SIGNOFF_DIR]
set flo [spice::env SIGNOFF_FLO]
set period [expr {1.0 / $flo}]

# Settling: the bench starts from the operating point, and the slowest signal
# node (Cc into the 5 kohm base bias) settles in about 1 ns, so 8 ns is ample
# before the ten periods that are measured.
set periods 10
set stop [expr {8e-9 + ($periods + 1) * $period}]
set start [expr {$stop - ($periods + 1) * $period}]

# trim
if {$untrimmed} {
    set code 7
} else {
    set ratio [tester::replica_ratio $dir]
    set code [trim::code_for_ratio $ratio]
    puts "replica_ratio = $ratio"
}
puts "trim_code = $code"

# transient
set deck [file join $dir lo.sp]
set fd [open $deck w]
puts $fd "* whole LO generator at flo = $flo"
puts $fd [spice::header]
puts $fd [tester::powered_top [trim::bits $code]]
puts $fd "xsource lop lon 0 lo_source amp=0.4 flo=$flo"
puts $fd $spice::options
puts $fd ".save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) i(vdd)"
puts $fd ".control"
puts $fd "set filetype=binary"
puts $fd "tran 1p $stop $start 2p"
puts $fd "write lo.raw v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) i(vdd)"
puts $fd ".endc"
puts $fd ".end"
close $fd
spice::run $deck

# figures
set wave [raw::read [file join $dir lo.raw]]
set data [dict get $wave data]
set time [dict get $data time]
set outputs {}
foreach k {0 1 2 3 4 5 6 7} {
    lappend outputs [dict get $data v(out$k)]
}
set figures [lomeas::octet $time $outputs $period $periods]
set single [lomeas::single_ended $time $outputs $period $periods]
set harmonics [lomeas::harmonics $time $outputs $period $periods]

set supply {}
foreach value [dict get $data i(vdd)] {
    lappend supply [expr {-$value}]
}
set window_start [expr {[lindex $time end] - $periods * $period}]
set power [lomeas::power $time $supply [spice::env SIGNOFF_VDD] $window_start [lindex $time end]]

foreach name {phase_err_deg phase_rms_deg amp_imb_db swing_mv} {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}
puts [format "power_mw = %.6g" [expr {$power * 1e3}]]
puts [format "phase_err_se_deg = %.6g" [dict get $single phase_err_se_deg]]
puts [format "h2_out_pct = %.6g" [dict get $harmonics h2_out_pct]]
puts [format "h2_cm_pct = %.6g" [dict get $harmonics h2_cm_pct]]
puts "steps: [dict get $figures steps]"
puts "steps_se: [lmap step [dict get $single steps] {format %.4f $step}]"
puts "h2_out: [lmap value [dict get $harmonics out] {format %.4f $value}]"
puts "h2_cm: [lmap value [dict get $harmonics common] {format %.4f $value}]"
