# Shifter into both buffers after production trim: gate amplitudes and the 45 degree step
#
# Usage: tclsh benches/shifter_buffers.tcl ?--code N?
# With --code the trim code is forced instead of read from the replica.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tcl/tester.tcl

set dir [spice::env SIGNOFF_DIR]

# trim
set index [lsearch -exact $argv --code]
if {$index >= 0} {
    set code [lindex $argv $index+1]
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "trim code must be 0 to 15, not \"$code\""
    }
} else {
    set code [trim::code_for_ratio [tester::replica_ratio $dir]]
}
puts "trim_code = $code"

# Ten whole periods after 6 ns at each band frequency, 100 points a period. The
# fundamental of each differential gate voltage gives the amplitudes and the step.
set deck [file join $dir shifter_buffers.sp]
set fd [open $deck w]
puts $fd "* shifter into both buffers, code $code"
puts $fd [spice::header]
puts $fd [tester::powered_top [trim::bits $code]]
puts $fd ".param flo=2.5e9"
puts $fd "xsource lop lon 0 lo_source amp=0.4 flo={flo}"
puts $fd $spice::options
puts $fd ".save v(xdut.hpp) v(xdut.hpn) v(xdut.lpp) v(xdut.lpn)"
puts $fd {.control
foreach f 2.5e9 2.75e9 3.0e9
  alterparam flo = $f
  reset
  let period = 1 / $f
  let tstep = period / 100
  let tstop = 6e-9 + 10 * period
  tran $&tstep $&tstop 6e-9 $&tstep
  linearize v(xdut.hpp) v(xdut.hpn) v(xdut.lpp) v(xdut.lpn)
  let wt = 2 * pi * $f * time
  let dh = v(xdut.hpp) - v(xdut.hpn)
  let dl = v(xdut.lpp) - v(xdut.lpn)
  let zh = mean(dh * cos(wt)) - j(mean(dh * sin(wt)))
  let zl = mean(dl * cos(wt)) - j(mean(dl * sin(wt)))
  let ratio = 20 * log10(mag(zh) / mag(zl))
  let step = 180 / pi * ph(zh / zl)
  let gate_hp = 2000 * mag(zh)
  let gate_lp = 2000 * mag(zl)
  let mhz = $f / 1e6
  echo "gate_hp_mv_$&mhz = $&gate_hp"
  echo "gate_lp_mv_$&mhz = $&gate_lp"
  echo "gate_ratio_db_$&mhz = $&ratio"
  echo "step_deg_$&mhz = $&step"
  destroy all
end
.endc
.end}
close $fd
set values [spice::values [spice::run $deck]]

# figures: HP over LP at each frequency, the largest magnitude over the band
set worst_ratio 0.0
set worst_step 0.0
foreach mhz {2500 2750 3000} {
    foreach name {gate_hp_mv gate_lp_mv gate_ratio_db step_deg} {
        set $name [spice::value $values ${name}_$mhz]
    }
    puts [format "gate_hp_mv_%d = %.4g" $mhz $gate_hp_mv]
    puts [format "gate_lp_mv_%d = %.4g" $mhz $gate_lp_mv]
    puts [format "gate_ratio_db_%d = %.4g" $mhz $gate_ratio_db]
    puts [format "step_err_deg_%d = %.4g" $mhz [expr {$step_deg - 45.0}]]
    set worst_ratio [expr {max($worst_ratio, abs($gate_ratio_db))}]
    set worst_step [expr {max($worst_step, abs($step_deg - 45.0))}]
}
puts [format "gate_ratio_db = %.4g" $worst_ratio]
puts [format "gate_ratio_2500_db = %.4g" [expr {abs([spice::value $values gate_ratio_db_2500])}]]
puts [format "step_err_deg = %.4g" $worst_step]
