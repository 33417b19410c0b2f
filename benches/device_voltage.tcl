# Device voltages over the LO cycle: off trim nodes, off switches and every thin-oxide MOS
#
# Usage: tclsh benches/device_voltage.tcl ?CODE ...?
# CODE is a trim code or "trim" for the production trim (default: trim 0 15).
# The figures are the worst over the codes.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl tester.tcl]
source [file join $root tcl rawfile.tcl]
source [file join [file dirname [info script]] netlist.tcl]

namespace eval device_voltage {
    variable pins {vdd 0 lop lon ibias trim0 trim1 trim2 trim3 rrep
        out0 out1 out2 out3 out4 out5 out6 out7}
    variable periods 10
}

# Thin-oxide MOS of the whole top as the bench connects it
proc device_voltage::devices {} {
    variable pins
    set paths [list [spice::netlist]]
    foreach cell [tester::missing_cells [spice::netlist]] {
        lappend paths [file join [spice::root] cells $cell.spice]
    }
    lappend paths [file join [spice::root] cells pawoctetlo.spice]
    return [netlist::mos [netlist::read $paths] pawoctetlo xdut $pins]
}

# Trim switches and keepers: {bit switch-node} of every keeper, and
# {bit device} of every switch. A switch takes its gate from a bit; a keeper
# takes its gate from the bit's complement and holds one of the switch's nodes.
proc device_voltage::trim_devices {devices} {
    set switches {}
    set switch_nodes {}
    foreach device $devices {
        lassign $device path model drain gate source
        if {$model eq "sg13_lv_nmos" && [regexp {^xdut\.xarray\.g([0-3])$} $gate -> bit]} {
            lappend switches $bit $device
            lappend switch_nodes $drain $source
        }
    }
    set keepers {}
    foreach device $devices {
        lassign $device path model drain gate source
        if {$model eq "sg13_lv_nmos" && [regexp {^xdut\.xarray\.gb([0-3])$} $gate -> bit]} {
            foreach node [list $drain $source] {
                if {$node in $switch_nodes} {
                    lappend keepers $bit $node
                }
            }
        }
    }
    if {![llength $keepers] || ![llength $switches]} {
        error "no trim switches or keepers found under xdut.xarray"
    }
    return [list $keepers $switches]
}

proc device_voltage::deck {dir code nets flo stop start} {
    set deck [file join $dir device_voltage_c$code.sp]
    set fd [open $deck w]
    puts $fd "* device voltages at code $code, flo = $flo"
    puts $fd [spice::header]
    puts $fd [tester::powered_top [trim::bits $code]]
    puts $fd "xsource lop lon 0 lo_source amp=0.4 flo=$flo"
    puts $fd $spice::options
    foreach net $nets {
        puts $fd ".save v($net)"
    }
    puts $fd ".control"
    puts $fd "set filetype=binary"
    puts $fd "tran 1p $stop $start 2p"
    puts $fd "write device_voltage_c$code.raw"
    puts $fd ".endc"
    puts $fd ".end"
    close $fd
    return $deck
}

proc device_voltage::wave {data net} {
    if {$net eq "0"} {
        return ""
    }
    if {![dict exists $data v($net)]} {
        error "the run saved no v($net)"
    }
    return [dict get $data v($net)]
}

# Largest of |a - b| over the run; an empty wave is ground
proc device_voltage::largest_difference {a b} {
    set largest 0.0
    if {$a eq ""} {
        foreach y $b {
            set largest [expr {max($largest, abs($y))}]
        }
    } elseif {$b eq ""} {
        foreach x $a {
            set largest [expr {max($largest, abs($x))}]
        }
    } else {
        foreach x $a y $b {
            set largest [expr {max($largest, abs($x - $y))}]
        }
    }
    return $largest
}

# Figures of one run as a dict, with the device or node behind each
proc device_voltage::figures {data bits keepers switches devices} {
    set result [dict create]

    # off switch nodes
    set lowest Inf
    dict set result offnode ""
    foreach {bit node} $keepers {
        if {[lindex $bits $bit]} {
            continue
        }
        foreach value [device_voltage::wave $data $node] {
            if {$value < $lowest} {
                set lowest $value
                dict set result offnode $node
            }
        }
    }
    dict set result offnode_min_v $lowest

    # switches, the lower terminal as source: the largest VGS of an off one and
    # the smallest of an on one
    set highest -Inf
    set lowest Inf
    dict set result offswitch ""
    dict set result onswitch ""
    foreach {bit device} $switches {
        lassign $device path model drain gate source
        set g [device_voltage::wave $data $gate]
        set d [device_voltage::wave $data $drain]
        set s [device_voltage::wave $data $source]
        foreach name {g d s} {
            if {[set $name] eq ""} {
                set $name [lrepeat [llength [dict get $data time]] 0.0]
            }
        }
        set on [lindex $bits $bit]
        foreach vg $g vd $d vs $s {
            set vgs [expr {$vg - min($vd, $vs)}]
            if {$on && $vgs < $lowest} {
                set lowest $vgs
                dict set result onswitch $path
            } elseif {!$on && $vgs > $highest} {
                set highest $vgs
                dict set result offswitch $path
            }
        }
    }
    dict set result off_vgs_max_v $highest
    dict set result on_vgs_min_v $lowest

    # Every thin-oxide MOS between gate, drain and source, then gate to bulk and
    # the junctions apart. The kit rates VGS; an inverted channel takes the
    # oxide's voltage from the source and drain, not from the bulk.
    foreach name {mos_v_max gate_bulk_v_max junction_v_max} {
        dict set result $name 0.0
        dict set result [string map {_v_max ""} $name] ""
    }
    foreach device $devices {
        lassign $device path model drain gate source bulk
        foreach {name pairs} [list \
                mos_v_max [list $gate $drain $gate $source $drain $source] \
                gate_bulk_v_max [list $gate $bulk] \
                junction_v_max [list $drain $bulk $source $bulk]] {
            foreach {a b} $pairs {
                set value [device_voltage::largest_difference \
                    [device_voltage::wave $data $a] [device_voltage::wave $data $b]]
                if {$value > [dict get $result $name]} {
                    dict set result $name $value
                    dict set result [string map {_v_max ""} $name] "$path ($a, $b)"
                }
            }
        }
    }
    return $result
}

proc device_voltage::main {arguments} {
    variable periods
    set dir [spice::env SIGNOFF_DIR]
    set flo [spice::env SIGNOFF_FLO]
    set period [expr {1.0 / $flo}]
    set stop [expr {8e-9 + ($periods + 1) * $period}]
    set start [expr {$stop - ($periods + 1) * $period}]

    set codes [expr {[llength $arguments] ? $arguments : {trim 0 15}}]
    set devices [device_voltage::devices]
    lassign [device_voltage::trim_devices $devices] keepers switches
    set nets {}
    foreach device $devices {
        lappend nets {*}[lrange $device 2 end]
    }
    set nets [lsearch -all -inline -not -exact [lsort -unique $nets] 0]

    set worst [dict create offnode_min_v Inf off_vgs_max_v -Inf on_vgs_min_v Inf mos_v_max 0.0 \
        gate_bulk_v_max 0.0 junction_v_max 0.0]
    foreach code $codes {
        if {$code eq "trim"} {
            set code [trim::code_for_ratio [tester::replica_ratio $dir]]
            puts "trim_code = $code"
        }
        set bits [trim::bits $code]
        file delete [file join $dir device_voltage_c$code.raw]
        spice::run [device_voltage::deck $dir $code $nets $flo $stop $start]
        set data [dict get [raw::read [file join $dir device_voltage_c$code.raw]] data]
        set result [device_voltage::figures $data $bits $keepers $switches $devices]
        puts "code $code: lowest off node [format %.4f [dict get $result offnode_min_v]] V\
            at [dict get $result offnode]; largest off-switch VGS\
            [format %.4f [dict get $result off_vgs_max_v]] V at [dict get $result offswitch];\
            smallest on-switch VGS [format %.4f [dict get $result on_vgs_min_v]] V at\
            [dict get $result onswitch];\
            largest MOS voltage [format %.4f [dict get $result mos_v_max]] V at\
            [dict get $result mos]; gate to bulk [format %.4f [dict get $result gate_bulk_v_max]]\
            V at [dict get $result gate_bulk]; junction [format %.4f\
            [dict get $result junction_v_max]] V at [dict get $result junction]"
        foreach {name pick} {offnode_min_v min off_vgs_max_v max on_vgs_min_v min mos_v_max max
                gate_bulk_v_max max junction_v_max max} {
            dict set worst $name [expr "${pick}([dict get $worst $name], [dict get $result $name])"]
        }
    }
    dict for {name value} $worst {
        if {![string is double -strict $value] || abs($value) == Inf} {
            error "no value for $name: no code with an off bit, or none with an on bit"
        }
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {device_voltage::main $argv} message]} {
        puts stderr "device_voltage: $message"
        exit 1
    }
}
