# Real-number model against the transistors after production trim
#
# Usage: tclsh benches/model.tcl ?--parameters?
# Run by signoff once per corner and frequency. The model runs twice: on parameters
# from block runs at the same corner (err_deg) and on its built-in typical
# parameters, as shipped (err_default_deg). With --parameters it only writes
# model.params from the block runs, which is how the model's defaults are made.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tcl/tester.tcl
source tcl/rawfile.tcl
source benches/rc_trim.tcl

namespace eval model {
    variable pi [expr {acos(-1)}]

    # Codes of the passive runs: zero and each bit alone, whose capacitors add
    variable codes {0 1 2 4 8}

    # The shifter's capacitors are read at the rc_trim frequency, whatever flo is
    variable shifter_flo 2.75e9

    variable settle 8e-9
    variable periods 10

    # A second run with the LO 0.9 dB down gives each buffer's gain, delay and
    # harmonic against its gate level
    variable lower_amp 0.36

    # rppd units in each polyphase stage's resistor, as in cells/lo_ppf.spice
    variable stage_units {2.5 4}

    # Lone copies of the filter input coupling and of Cc, sized from the filter's
    # schematic and read at the corner
    variable probes {c_couple xcouple_p c_output xcc_1}
}

# Size of a capacitor of lo_ppf as its cap_cmim parameters
proc model::probe_size {instance} {
    set cells [netlist::read [list [file join [spice::root] cells lo_ppf.spice]]]
    lassign [dict get $cells lo_ppf] ports body
    foreach words $body {
        if {[lindex $words 0] eq $instance} {
            set size [lsearch -all -inline -regexp [lrange $words 1 end] {^[wl]=}]
            if {[llength $size] != 2} {
                error "capacitor $instance of lo_ppf has no w and l"
            }
            return $size
        }
    }
    error "lo_ppf has no capacitor $instance"
}

# Blocks at lo_array's own pins: the array, both buffers, the bias, the top's
# estimated wiring, the LO source and the mixer loads. The trim code drives the
# array's TRIM pins directly. Zero-volt sources in series with each buffer gate
# and each mixer base read the currents of those blocks.
proc model::assembly {} {
    set lines {}
    lappend lines ".include [spice::netlist]"
    foreach cell [tester::missing_cells [spice::netlist]] {
        lappend lines ".include [file join [spice::root] cells $cell.spice]"
    }
    lappend lines ".include [file join [spice::root] benches/lo_source.spice]"
    lappend lines ".include [file join [spice::root] benches/mixer_load.spice]"
    lappend lines ".param t0=0 t1=0 t2=0 t3=0"
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines "ibias vdd ibias 50u"
    foreach bit {0 1 2 3} {
        lappend lines "vtrim$bit trim${bit}_drive 0 {t$bit * vdd}"
        lappend lines "rtrim$bit trim${bit}_drive trim$bit 1k"
    }
    lappend lines "xarray 0 vdd lop lon vb hpp hpn lpp lpn ap an bp bn trim0 trim1 trim2 trim3 rrep"
    lappend lines "+ out0 out1 out2 out3 out4 out5 out6 out7 lo_array"
    foreach gate {hpp hpn lpp lpn} {
        lappend lines "vsense_$gate $gate ${gate}_gate 0"
    }
    lappend lines "xbuffer_a vdd 0 hpp_gate hpn_gate ap an nb_a nbx_a lo_buffer"
    lappend lines "xbuffer_b vdd 0 lpp_gate lpn_gate bp bn nb_b nbx_b lo_buffer"
    lappend lines "xbias vdd 0 ibias nb_a nb_b nbx_a nbx_b vb lo_bias"
    lappend lines {*}[model::top_wiring]
    foreach k {0 1 2 3 4 5 6 7} {
        lappend lines "vsense_out$k out$k base$k 0"
    }
    foreach k {0 1 2 3} {
        lappend lines "xload$k base$k base[expr {$k + 4}] 0 mixer_load vmix={vmix}"
    }
    return [join $lines \n]
}

# The top's estimated wiring between the array and the schematic blocks
proc model::top_wiring {} {
    set fd [open [file join [spice::root] cells/pawoctetlo.spice]]
    set text [read $fd]
    close $fd
    set lines {}
    foreach line [split [string tolower $text] \n] {
        if {[regexp {^\s*(cwire_\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name a b value]} {
            lappend lines "$name [string map {vss 0} $a] [string map {vss 0} $b] $value"
        }
    }
    if {![llength $lines]} {
        error "cells/pawoctetlo.spice has no estimated wiring"
    }
    return $lines
}

proc model::code_params {code} {
    return [join [lmap bit [trim::bits $code] index {0 1 2 3} {
        string cat "alterparam t$index = $bit"
    }] \n]
}

# Passive runs by .ac, one code at a time: the replica, the shifter's gates at
# 2.75 GHz with the buffers' currents, and the rc_trim sweeps of both filters
proc model::passive_deck {dir} {
    variable codes
    variable shifter_flo

    set cells [netlist::read [list [spice::netlist]]]
    set save [rc_trim::saved_nodes $cells xarray.]
    foreach pin {ap an bp bn} {
        lappend save $pin v($pin)
    }
    set point {}
    foreach net {xppf_a_n1 xppf_a_n3 xppf_b_n1 xppf_b_n3 vcm} {
        regsub {^xppf_(.)_} $net {\1_} name
        lappend point $name "v(xarray.[netlist::net_path $cells lo_array $net])"
    }
    foreach k {0 1 2 3 4 5 6 7} {
        lappend point out$k v(out$k)
    }

    set deck [file join $dir passive.sp]
    set fd [open $deck w]
    puts $fd "* model parameters of the passive blocks"
    puts $fd [spice::header]
    puts $fd [model::assembly]
    puts $fd "xsource lop lon 0 lo_source amp=0 acmag=1"
    puts $fd "iforce 0 rrep [trim::test_current]"
    dict for {name instance} $model::probes {
        puts $fd "vprobe_$name probe_$name 0 dc 0 ac 1"
        puts $fd "xprobe_$name probe_$name 0 cap_cmim [model::probe_size $instance]"
    }
    rc_trim::injection_sources $fd $save
    puts $fd $spice::options
    puts $fd ".control"
    puts $fd "set filetype=binary"
    puts $fd "op"
    puts $fd "let replica_v = v(rrep)"
    puts $fd "echo \"replica_v = \$&replica_v\""
    foreach code $codes {
        puts $fd [model::code_params $code]
        puts $fd "reset"
        puts $fd "ac lin 1 $shifter_flo $shifter_flo"
        foreach pin {lop lon hpp hpn lpp lpn} {
            puts $fd "let $pin = v($pin)"
        }
        foreach gate {hpp hpn lpp lpn} {
            puts $fd "let i_$gate = i(vsense_$gate)"
        }
        foreach {name vector} [concat $save $point] {
            puts $fd "let $name = $vector"
        }
        foreach name [dict keys $model::probes] {
            puts $fd "let $name = i(vprobe_$name)"
        }
        puts $fd "write passive_c${code}_shifter.raw lop lon hpp hpn lpp lpn i_hpp i_hpn i_lpp i_lpn\
            [dict keys [concat $save $point]] [dict keys $model::probes]"
        set quiet [rc_trim::injection_runs $fd $save passive_c${code}]
        # sources back to the LO for the next code
        foreach source $quiet {
            puts $fd "alter @$source\[acmag\] = 0"
        }
        foreach source {v.xsource.vp v.xsource.vn} {
            puts $fd "alter @$source\[acmag\] = 0.5"
        }
    }
    puts $fd ".endc"
    puts $fd ".end"
    close $fd
    return $deck
}

# Large-signal run at the trim code for the buffers and the mixer load
proc model::transient_deck {dir code flo {amp 0.4} {name buffers}} {
    variable settle
    variable periods
    set stop [expr {$settle + ($periods + 1) / $flo}]
    set start [expr {$stop - ($periods + 1) / $flo}]
    set vectors {}
    foreach node {hpp hpn lpp lpn ap an bp bn} {
        lappend vectors v($node)
    }
    foreach gate {hpp hpn lpp lpn} {
        lappend vectors i(vsense_$gate)
    }
    foreach k {0 1 2 3 4 5 6 7} {
        lappend vectors v(out$k) i(vsense_out$k)
    }

    set deck [file join $dir $name.sp]
    set fd [open $deck w]
    puts $fd "* model parameters of the buffers and the mixer load at code $code"
    puts $fd [spice::header]
    puts $fd [model::assembly]
    puts $fd "xsource lop lon 0 lo_source amp=$amp flo=$flo"
    puts $fd $spice::options
    puts $fd ".save $vectors"
    puts $fd ".control"
    puts $fd "set filetype=binary"
    puts $fd [model::code_params $code]
    puts $fd "reset"
    puts $fd "tran 1p $stop $start 2p"
    puts $fd "write $name.raw $vectors"
    puts $fd ".endc"
    puts $fd ".end"
    close $fd
    return $deck
}

# Phasor of harmonic n over the last whole periods, as {re im} of v = Re(X e^(j n w t))
proc model::phasor {times values flo n} {
    variable pi
    variable periods
    set end [lindex $times end]
    set t0 [expr {$end - $periods / $flo}]
    if {$t0 < [lindex $times 0]} {
        error "run is shorter than $periods periods"
    }
    set omega [expr {2 * $pi * $flo * $n}]
    set re 0.0
    set im 0.0
    set time0 ""
    foreach time $times value $values {
        if {$time < $t0} {
            set time0 $time
            set value0 $value
            continue
        }
        if {$time0 ne "" && $time0 < $t0} {
            set value0 [expr {$value0 + ($value - $value0) * ($t0 - $time0) / ($time - $time0)}]
            set time0 $t0
        }
        if {$time0 ne ""} {
            set dt [expr {$time - $time0}]
            set re [expr {$re + 0.5 * $dt * ($value0 * cos($omega * $time0) + $value * cos($omega * $time))}]
            set im [expr {$im + 0.5 * $dt * ($value0 * sin($omega * $time0) + $value * sin($omega * $time))}]
        }
        set time0 $time
        set value0 $value
    }
    set scale [expr {2.0 / ($end - $t0)}]
    return [list [expr {$scale * $re}] [expr {-$scale * $im}]]
}

proc model::cdiv {a b} {
    return [rc_trim::divide $a $b]
}

proc model::csub {a b} {
    return [rc_trim::subtract $a $b]
}

proc model::magnitude {z} {
    return [expr {hypot([lindex $z 0], [lindex $z 1])}]
}

proc model::wrap {degrees} {
    return [expr {$degrees - 360.0 * round($degrees / 360.0)}]
}

proc model::angle {z} {
    variable pi
    return [expr {atan2([lindex $z 1], [lindex $z 0]) * 180.0 / $pi}]
}

# ngspice writes a let vector x as v(x), or as i(x) when it holds a current
proc model::vector {plot name} {
    set data [dict get $plot data]
    foreach key [list $name v($name) i($name)] {
        if {[dict exists $data $key]} {
            return [lindex [dict get $data $key] 0]
        }
    }
    error "plot \"[dict get $plot title]\" has no vector $name"
}

# Series capacitor of the high-pass branch and the wiring on its gate node, from
# 1/H - 1 = (1/R + Y_gate)/(j w C_s) with the buffer's own admittance known
proc model::fit_hp {plot r_hp} {
    variable pi
    variable shifter_flo
    set omega [expr {2 * $pi * $shifter_flo}]
    set pin [model::csub [model::vector $plot lop] [model::vector $plot lon]]
    set gate [model::csub [model::vector $plot hpp] [model::vector $plot hpn]]
    set current [model::csub [model::vector $plot i_hpp] [model::vector $plot i_hpn]]
    lassign [model::cdiv $current $gate] gin bin
    lassign [model::cdiv $pin $gate] wr wi
    set wr [expr {$wr - 1.0}]
    if {!($wi < 0)} {
        error "high-pass branch does not lead at [format %.3g $shifter_flo] Hz"
    }
    set series [expr {-(1.0 / $r_hp + $gin) / ($omega * $wi)}]
    set node [expr {$series * $wr - $bin / $omega}]
    return [list $series $node [expr {$bin / $omega}]]
}

# Shunt capacitor of the low-pass branch (with its gate wiring) and the blocking
# capacitor, from 1/H - 1 = (R + 1/(j w C_block)) Y_node
proc model::fit_lp {plot r_lp} {
    variable pi
    variable shifter_flo
    set omega [expr {2 * $pi * $shifter_flo}]
    set pin [model::csub [model::vector $plot lop] [model::vector $plot lon]]
    set gate [model::csub [model::vector $plot lpp] [model::vector $plot lpn]]
    set current [model::csub [model::vector $plot i_lpp] [model::vector $plot i_lpn]]
    lassign [model::cdiv $current $gate] gin bin
    lassign [model::cdiv $pin $gate] qr qi
    set qr [expr {$qr - 1.0}]
    set conductance [expr {$gin + 1.0 / 20e3}]
    set c0 [expr {$conductance * $r_lp * $r_lp - $qr * $r_lp}]
    set b [expr {-2.0 * $c0 / ($qi + sqrt($qi * $qi - 4.0 * $conductance * $c0))}]
    if {!($b > 0)} {
        error "low-pass branch gives no blocking capacitor"
    }
    lassign [model::cdiv [list $qr $qi] [list $r_lp [expr {-$b}]]] yr yi
    set shunt [expr {($yi - $bin) / $omega}]
    return [list $shunt [expr {1.0 / ($omega * $b)}]]
}

# Shunt capacitance on each filter node from its currents at 2.75 GHz: what the
# filter's own resistors and capacitors bring to a node, less what leaves through
# Cc, is what its wiring, plates, off bits and switch junctions take to ground.
# Returns the mean over the four nodes of each stage.
proc model::fit_nodes {plot unit c1 c2 path c_output} {
    variable pi
    variable shifter_flo
    set omega [expr {2 * $pi * $shifter_flo}]
    lassign $model::stage_units units1 units2
    set g1 [list [expr {1.0 / ($units1 * $unit)}] 0.0]
    set g2 [list [expr {1.0 / ($units2 * $unit)}] 0.0]
    set y1 [list 0.0 [expr {$omega * $c1}]]
    set y2 [list 0.0 [expr {$omega * $c2}]]
    set ycc [list 0.0 [expr {$omega * $c_output}]]
    set vcm [model::vector $plot vcm]
    set inputs [list [model::vector $plot ${path}_n1] $vcm [model::vector $plot ${path}_n3] $vcm]
    foreach k {1 2 3 4} {
        lappend m [model::vector $plot ${path}_m$k]
        lappend o [model::vector $plot ${path}_o$k]
    }
    set outputs [expr {$path eq "a" ? {0 6 4 2} : {1 7 5 3}}]
    set c_m 0.0
    set c_o 0.0
    for {set k 0} {$k < 4} {incr k} {
        set before [expr {($k + 3) % 4}]
        set after [expr {($k + 1) % 4}]
        set mk [lindex $m $k]
        set ok [lindex $o $k]
        set current [model::cmul $g1 [model::csub [lindex $inputs $k] $mk]]
        set current [model::cadd $current [model::cmul $y1 [model::csub [lindex $inputs $before] $mk]]]
        set current [model::cadd $current [model::cmul $g2 [model::csub $ok $mk]]]
        set current [model::cadd $current [model::cmul $y2 [model::csub [lindex $o $after] $mk]]]
        set c_m [expr {$c_m + [lindex [model::cdiv $current $mk] 1] / $omega / 4}]

        set out [model::vector $plot out[lindex $outputs $k]]
        set current [model::cmul $g2 [model::csub $mk $ok]]
        set current [model::cadd $current [model::cmul $y2 [model::csub [lindex $m $before] $ok]]]
        set current [model::csub $current [model::cmul $ycc [model::csub $ok $out]]]
        set c_o [expr {$c_o + [lindex [model::cdiv $current $ok] 1] / $omega / 4}]
    }
    return [list $c_m $c_o]
}

proc model::cmul {a b} {
    return [rc_trim::multiply $a $b]
}

proc model::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# Capacitance on the filters' nodes in the extraction, against anything but the
# same filter's signal nets. The schematic array has none.
proc model::node_caps {} {
    set cells [netlist::read [list [spice::netlist]]]
    lassign [dict get $cells lo_array] ports body
    set sums [dict create]
    foreach words $body {
        if {[string index [lindex $words 0] 0] ne "c" || [llength $words] < 4} {
            continue
        }
        lassign $words name a b value
        set farad [model::number $value]
        foreach {here there} [list $a $b $b $a] {
            if {[regexp {^xppf_([ab])_([nmo])[1-4]$} $here -> path kind]} {
            } elseif {[regexp {^out([0-7])$} $here -> k]} {
                set path [expr {$k % 2 ? "b" : "a"}]
                set kind out
            } else {
                continue
            }
            if {[regexp "^xppf_${path}_\[nmo\]\[1-4\]$" $there]} {
                continue
            }
            if {[regexp {^out([0-7])$} $there -> other] && ($other % 2) == ($path eq "b")} {
                continue
            }
            set key $path,$kind
            set sum [expr {[dict exists $sums $key] ? [dict get $sums $key] : 0.0}]
            dict set sums $key [expr {$sum + $farad}]
        }
    }
    set result [dict create]
    foreach path {a b} {
        foreach {kind count} {n 2 out 4} {
            set total [expr {[dict exists $sums "$path,$kind"] ? [dict get $sums "$path,$kind"] : 0.0}]
            dict set result c_${path}_$kind [expr {$total / $count}]
        }
    }
    return $result
}

proc model::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[string is double -strict $text]} {
        return $text
    }
    foreach {suffix scale} $scales {
        if {[regexp "^(\[-+0-9.eE\]+)${suffix}\[a-z\]*$" [string tolower $text] -> mantissa]
                && [string is double -strict $mantissa]} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "capacitor value \"$text\" is not a number"
}

# Parameters of the passive blocks from the .ac runs
proc model::passives {dir} {
    set text [spice::run [model::passive_deck $dir]]
    return [model::passive_params $dir [spice::value [spice::values $text] replica_v]]
}

proc model::passive_params {dir replica_v} {
    variable codes
    variable pi
    variable shifter_flo
    set unit [expr {$replica_v / [trim::test_current] / $rc_trim::replica_units}]
    set params [dict create r_unit_ohm $unit]

    # ngspice counts a source current into its positive pin, so a probe reads -j w C
    set shifter [raw::read [file join $dir passive_c0_shifter.raw]]
    foreach name [dict keys $model::probes] {
        set current [model::vector $shifter $name]
        dict set params $name [expr {-[lindex $current 1] / (2 * $pi * $shifter_flo)}]
    }

    foreach code $codes {
        set stem [file join $dir passive_c$code]
        set shifter [raw::read ${stem}_shifter.raw]
        set injected [dict create]
        foreach path [dict keys $rc_trim::injections] {
            dict set injected $path [raw::read ${stem}_$path.raw]
        }
        set taus [rc_trim::taus $shifter [raw::read ${stem}_sweep.raw] $injected]
        lassign [model::fit_hp $shifter [expr {2.0 * $unit / 3.0}]] hp($code) hp_node($code)
        lassign [model::fit_lp $shifter [expr {$unit / 3.0}]] lp($code) block($code)
        foreach section {a1 a2 b1 b2} units [concat $model::stage_units $model::stage_units] {
            set c($section,$code) [expr {[lindex [dict get $taus $section] 0] * 1e-12 / ($units * $unit)}]
        }
        foreach path {a b} {
            lassign [model::fit_nodes $shifter $unit $c(${path}1,$code) $c(${path}2,$code) $path \
                [dict get $params c_output]] c(${path}_m,$code) c(${path}_o,$code)
        }
    }

    # An off HP bit leaves its capacitor and switch node on the gate, so the
    # gate node's capacitance follows the code as well.
    dict set params c_block $block(0)
    foreach section {hp hp_node lp a1 a2 b1 b2 a_m a_o b_m b_o} {
        foreach code $codes {
            switch -- $section {
                hp {set value($code) $hp($code)}
                hp_node {set value($code) $hp_node($code)}
                lp {set value($code) $lp($code)}
                default {set value($code) $c($section,$code)}
            }
        }
        dict set params c_${section}_base $value(0)
        foreach bit {0 1 2 3} {
            dict set params c_${section}_bit$bit [expr {$value([expr {1 << $bit}]) - $value(0)}]
        }
    }
    return $params
}

# Parameters of the buffers and the mixer load from the transient
proc model::buffers {dir code flo} {
    variable lower_amp
    spice::run [model::transient_deck $dir $code $flo]
    set params [model::buffer_params $dir $flo]
    spice::run [model::transient_deck $dir $code $flo $lower_amp lower]
    set lower [model::buffer_params $dir $flo lower]
    foreach path {a b} {
        set span [expr {20 * log10([dict get $params gate_$path] / [dict get $lower gate_$path])}]
        if {!($span > 0.3)} {
            error "buffer $path: the lower LO moved its gate by only [format %.2f $span] dB"
        }
        foreach {name kind slope} {gain db gain delay_deg deg delay h3 db h3 h3_deg deg h3_deg} {
            set high [dict get $params ${name}_$path]
            set low [dict get $lower ${name}_$path]
            if {$kind eq "db"} {
                set value [expr {20 * log10($high / $low) / $span}]
            } else {
                set value [expr {[model::wrap [expr {$high - $low}]] / $span}]
            }
            dict set params ${slope}_slope_$path $value
        }
    }
    return $params
}

proc model::buffer_params {dir flo {name buffers}} {
    variable pi
    set data [dict get [raw::read [file join $dir $name.raw]] data]
    set time [dict get $data time]
    set one [dict create]
    foreach name [dict keys $data] {
        if {$name ne "time"} {
            dict set one $name [model::phasor $time [dict get $data $name] $flo 1]
        }
    }
    set omega [expr {2 * $pi * $flo}]
    set params [dict create]
    foreach {path plus minus out_plus out_minus} {a hpp hpn ap an b lpp lpn bp bn} {
        set gate [model::csub [dict get $one v($plus)] [dict get $one v($minus)]]
        dict set params gate_$path [model::magnitude $gate]
        set current [model::csub [dict get $one i(vsense_$plus)] [dict get $one i(vsense_$minus)]]
        lassign [model::cdiv $current $gate] gin bin
        dict set params gin_$path $gin
        dict set params cin_$path [expr {$bin / $omega}]

        set output [model::csub [dict get $one v($out_plus)] [dict get $one v($out_minus)]]
        set gain [model::cdiv $output $gate]
        dict set params gain_$path [model::magnitude $gain]
        dict set params delay_deg_$path [model::wrap [expr {-[model::angle $gain]}]]

        set difference [lmap a [dict get $data v($out_plus)] b [dict get $data v($out_minus)] {
            expr {$a - $b}
        }]
        set third [model::phasor $time $difference $flo 3]
        dict set params h3_$path [expr {[model::magnitude $third] / [model::magnitude $output]}]
        dict set params h3_deg_$path [model::wrap [expr {[model::angle $third] - 3.0 * [model::angle $output]}]]
    }

    set gsum 0.0
    set csum 0.0
    foreach k {0 1 2 3 4 5 6 7} {
        lassign [model::cdiv [dict get $one i(vsense_out$k)] [dict get $one v(out$k)]] g b
        set gsum [expr {$gsum + $g}]
        set csum [expr {$csum + $b / $omega}]
    }
    dict set params gbase [expr {$gsum / 8}]
    dict set params cbase [expr {$csum / 8}]
    return $params
}

proc model::write_params {path params} {
    set fd [open $path w]
    dict for {name value} $params {
        puts $fd [format "%s %.8g" $name $value]
    }
    close $fd
}

# Compile the model and its runner once; returns the binary
proc model::compile_model {dir} {
    set binary [file join $dir model.vvp]
    exec iverilog -g2012 -o $binary [file join [spice::root] model/pawoctetlo_model.sv] \
        [file join [spice::root] model/pawoctetlo_model_run.sv] 2>@1
    return $binary
}

# Run the model at one point; returns the lines it printed. With no parameter
# file the model runs on its built-in typical parameters, as shipped.
proc model::run_model {binary params_file code flo vdd} {
    set arguments [list +code=$code +flo=$flo +vdd=$vdd]
    if {$params_file ne ""} {
        lappend arguments +model_params=$params_file
    }
    return [exec vvp -n $binary {*}$arguments]
}

proc model::steps {text what} {
    if {![regexp -line {^steps:((?:\s+[-+0-9.eE]+){8})\s*$} $text -> steps]} {
        error "$what printed no line of eight steps"
    }
    return [string trim $steps]
}

proc model::parameters {dir flo vdd} {
    set code [trim::code_for_ratio [tester::replica_ratio $dir]]
    set params [model::passives $dir]
    set params [dict merge $params [model::buffers $dir $code $flo] [model::node_caps]]
    dict set params flo_ref_hz $flo
    dict set params vdd_ref_v $vdd
    set path [file join $dir model.params]
    model::write_params $path $params
    return [list $code $path]
}

# Largest |(step - 45)_model - (step - 45)_transistors| over the eight pairs, the
# model's own largest |step - 45|, and the eight differences
proc model::compare {model_steps transistor_steps} {
    if {[llength $model_steps] != 8 || [llength $transistor_steps] != 8} {
        error "expected eight steps from each side"
    }
    set differences {}
    set worst 0.0
    set model_worst 0.0
    foreach m $model_steps t $transistor_steps {
        if {![string is double -strict $m] || ![string is double -strict $t]} {
            error "step \"$m\" or \"$t\" is not a number"
        }
        set difference [expr {($m - 45.0) - ($t - 45.0)}]
        lappend differences $difference
        set worst [expr {max($worst, abs($difference))}]
        set model_worst [expr {max($model_worst, abs($m - 45.0))}]
    }
    return [list $worst $model_worst $differences]
}

proc model::main {argv} {
    set dir [spice::env SIGNOFF_DIR]
    set flo [spice::env SIGNOFF_FLO]
    set vdd [spice::env SIGNOFF_VDD]

    if {"--parameters" in $argv} {
        lassign [model::parameters $dir $flo $vdd] code
        puts "trim_code = $code"
        return
    }

    # whole circuit in a child, alongside the block runs
    set transistor_dir [file join $dir transistors]
    file mkdir $transistor_dir
    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $transistor_dir
    set pipe [open |[list tclsh [file join [spice::root] benches/lo.tcl] 2>@1] r]
    set ::env(SIGNOFF_DIR) $saved

    set status [catch {
        lassign [model::parameters $dir $flo $vdd] code params_file
        set binary [model::compile_model $dir]
        set model_text [model::run_model $binary $params_file $code $flo $vdd]
        set default_text [model::run_model $binary "" $code $flo $vdd]
    } message options]
    set transistor_text [read $pipe]
    set transistor_status [catch {close $pipe} transistor_message]
    set fd [open [file join $transistor_dir lo.out] w]
    puts -nonewline $fd $transistor_text
    close $fd
    if {$status} {
        return -options $options $message
    }
    if {$transistor_status} {
        error "benches/lo.tcl failed: $transistor_message\n$transistor_text"
    }

    if {![regexp -line {^trim_code = (\d+)\s*$} $transistor_text -> transistor_code]} {
        error "benches/lo.tcl printed no trim code"
    }
    if {$transistor_code != $code} {
        error "benches/lo.tcl trimmed to code $transistor_code, the model to $code"
    }
    set model_steps [model::steps $model_text "the model"]
    set default_steps [model::steps $default_text "the model on its built-in parameters"]
    set transistor_steps [model::steps $transistor_text "benches/lo.tcl"]

    lassign [model::compare $model_steps $transistor_steps] worst model_worst differences
    lassign [model::compare $default_steps $transistor_steps] default_worst default_model_worst default_differences

    puts "trim_code = $code"
    puts [format "err_deg = %.6g" $worst]
    puts [format "model_phase_err_deg = %.6g" $model_worst]
    puts "model steps: [lmap value $model_steps {format %.4f $value}]"
    puts "transistor steps: [lmap value $transistor_steps {format %.4f $value}]"
    puts "model minus transistor: [lmap value $differences {format %.4f $value}]"
    puts [format "err_default_deg = %.6g" $default_worst]
    puts "built-in model steps: [lmap value $default_steps {format %.4f $value}]"
    puts "built-in model minus transistor: [lmap value $default_differences {format %.4f $value}]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $::argv} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
