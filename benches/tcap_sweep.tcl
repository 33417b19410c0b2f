# Every code of every trimmed-capacitor variant at the MOS corners

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]

namespace eval tcap_sweep {
    variable flo 2.75e9
    # variant: {ports after A B, plate level, switch-side level, section tau in ps}
    variable variants {
        lo_tcap_hp   {switch 0.75 0.30 139.6}
        lo_tcap_lp   {ground 0.70 0    24.0}
        lo_tcap_ppf1 {switch 0.30 0.30 62.4}
        lo_tcap_ppf2 {switch 0.30 0.30 54.0}
    }
    variable corners {
        tt {mos_tt 1.2 27}
        ss {mos_ss 1.08 125}
        ff {mos_ff 1.32 -40}
    }
}

proc tcap_sweep::header {section vdd temp} {
    set models [file join [spice::env PDK_ROOT] ihp-sg13g2 libs.tech ngspice models]
    set lines [list ".lib [file join $models cornerMOSlv.lib] $section"]
    foreach {file name} {cornerRES.lib res_typ cornerCAP.lib cap_typ} {
        lappend lines ".lib [file join $models $file] $name"
    }
    lappend lines ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]
}

proc tcap_sweep::bits {code} {
    return [lmap bit {0 1 2 3} {expr {($code >> $bit) & 1}}]
}

# One instance per code, each driven on its plate through 10 ohm with the
# switch side held at its DC level.
proc tcap_sweep::deck {dir variant corner} {
    variable flo
    variable variants
    variable corners
    global root
    lassign [dict get $variants $variant] kind plate_level switch_level
    lassign [dict get $corners $corner] section vdd temp

    set deck [file join $dir ${variant}_$corner.sp]
    set fd [open $deck w]
    puts $fd "* $variant at $corner"
    puts $fd [tcap_sweep::header $section $vdd $temp]
    puts $fd ".include [file join $root cells $variant.spice]"
    puts $fd "vhigh high 0 {vdd}"
    puts $fd "vplate drive 0 dc $plate_level ac 1"
    puts $fd "vswitch side 0 dc $switch_level"
    puts $fd "vcm vcm 0 dc 0.30"
    for {set code 0} {$code < 16} {incr code} {
        puts $fd "rsource$code drive a$code 10"
        set gates [lmap level [tcap_sweep::bits $code] {expr {$level ? "high" : "0"}}]
        set complements [lmap level [tcap_sweep::bits $code] {expr {$level ? "0" : "high"}}]
        if {$kind eq "switch"} {
            puts $fd "xdut$code a$code side $gates $complements vcm 0 $variant"
        } else {
            puts $fd "xdut$code a$code $gates $complements vcm 0 $variant"
        }
    }
    puts $fd ".options method=gear reltol=1e-4"
    puts $fd ".control"
    puts $fd "ac lin 1 $flo $flo"
    puts $fd "let omega = 2*pi*$flo"
    set far [expr {$kind eq "switch" ? "v(side)" : "0"}]
    for {set code 0} {$code < 16} {incr code} {
        set on {xfixed}
        set all {xfixed xcap0 xcap1 xcap2 xcap3}
        foreach bit {0 1 2 3} level [tcap_sweep::bits $code] {
            if {$level} {
                lappend on xcap$bit
            }
        }
        foreach {name caps} [list series $on plate $all] {
            set terms [lmap cap $caps {string cat "(v(a$code)-v(xdut$code.$cap.1))"}]
            puts $fd "let ${name}_$code = imag(([join $terms +])/0.055/(v(a$code)-$far))/omega"
            puts $fd "echo \"${name}_$code = \$&${name}_$code\""
        }
    }
    foreach bit {0 1 2 3} {
        set code [expr {1 << $bit}]
        puts $fd "let z = (v(a$code)-$far)/((v(a$code)-v(xdut$code.xcap$bit.1))/0.055)"
        puts $fd "let ron_cbit_$bit = -real(z)/(imag(z)*omega)"
        puts $fd "echo \"ron_cbit_$bit = \$&ron_cbit_$bit\""
    }
    puts $fd ".endc"
    puts $fd ".end"
    close $fd
    return $deck
}

proc tcap_sweep::main {} {
    variable variants
    variable corners
    global root
    set dir [file join $root build tcap_sweep]
    file mkdir $dir

    puts [format "%-13s %-6s %4s %10s %10s %10s %8s" variant corner code series_fF plate_fF residue_fF step_pct]
    foreach variant [dict keys $variants] {
        set tau [lindex [dict get $variants $variant] 3]
        foreach corner [dict keys $corners] {
            set values [spice::values [spice::run [tcap_sweep::deck $dir $variant $corner]]]
            set nominal [expr {[spice::value $values series_7] * 1e15}]
            set previous ""
            for {set code 0} {$code < 16} {incr code} {
                set series [expr {[spice::value $values series_$code] * 1e15}]
                set plate [expr {[spice::value $values plate_$code] * 1e15}]
                set step [expr {$previous eq "" ? 0.0 : ($series - $previous) / $nominal * 100}]
                puts [format "%-13s %-6s %4d %10.3f %10.3f %10.3f %8.2f" \
                    $variant $corner $code $series $plate [expr {$plate - $series}] $step]
                set previous $series
            }
            foreach bit {0 1 2 3} {
                set product [expr {[spice::value $values ron_cbit_$bit] * 1e12}]
                puts [format "%-13s %-6s R_on*C_bit of bit %d: %.3f ps, %.2f %% of tau" \
                    $variant $corner $bit $product [expr {$product / $tau * 100}]]
            }
        }
    }
}

if {[catch tcap_sweep::main message]} {
    puts stderr "tcap_sweep: $message"
    exit 1
}
