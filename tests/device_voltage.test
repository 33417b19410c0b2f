# Tests of the device-voltage figures on synthetic waveforms

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches device_voltage.tcl]

# Two trim bits, each a keeper and a switch (one keeper with its terminals the
# other way round), and one buffer device
set devices {
    {xk0 sg13_lv_nmos x0 xdut.xarray.gb0 xdut.xarray.vcm 0}
    {xs0 sg13_lv_nmos x0 xdut.xarray.g0 b 0}
    {xk1 sg13_lv_nmos xdut.xarray.vcm xdut.xarray.gb1 x1 0}
    {xs1 sg13_lv_nmos x1 xdut.xarray.g1 b 0}
    {xp sg13_lv_pmos xdut.xarray.g1 xdut.xarray.gb1 vdd vdd}
    {xin sg13_lv_nmos d g s 0}
}
set data {
    time {0 1 2 3}
    v(x0) {0.3 0.1 0.5 0.3}
    v(x1) {0.3 -0.05 0.6 0.3}
    v(b) {0.3 0.5 0.1 0.3}
    v(xdut.xarray.vcm) {0.3 0.3 0.3 0.3}
    v(d) {1.5 1.72 1.28 1.5}
    v(g) {0.9 0.7 1.1 0.9}
    v(s) {0.3 0.35 0.35 0.3}
    v(vdd) {1.2 1.2 1.2 1.2}
}

proc figures {bits} {
    lassign [device_voltage::trim_devices $::devices] keepers switches
    set gates [dict create]
    foreach bit {0 1} {
        set high [expr {[lindex $bits $bit] ? 1.2 : 0.0}]
        dict set gates v(xdut.xarray.g$bit) [lrepeat 4 $high]
        dict set gates v(xdut.xarray.gb$bit) [lrepeat 4 [expr {1.2 - $high}]]
    }
    set result [device_voltage::figures [dict merge $::data $gates] $bits $keepers $switches \
        $::devices]
    lmap name {offnode_min_v off_vgs_max_v on_vgs_min_v mos_v_max gate_bulk_v_max
        junction_v_max} {format %.3f [dict get $result $name]}
}

test device-voltage-trim-devices {keepers and switches by their gates} -body {
    device_voltage::trim_devices $devices
} -result {{0 x0 1 x1} {0 {xs0 sg13_lv_nmos x0 xdut.xarray.g0 b 0} 1 {xs1 sg13_lv_nmos x1\
    xdut.xarray.g1 b 0}}}
test device-voltage-no-trim {a netlist with no trim bank fails} -body {
    device_voltage::trim_devices [lrange $devices 4 end]
} -returnCodes error -match glob -result {no trim switches or keepers*}

# Bit 0 off, then bit 1 off: only off nodes count, and the lower terminal is
# the source whichever side it is on
test device-voltage-bit0-off {figures with bit 0 off} -body {
    figures {0 1}
} -result {0.100 -0.100 0.900 1.370 1.200 1.720}
test device-voltage-bit1-off {figures with bit 1 off} -body {
    figures {1 0}
} -result {-0.050 0.050 0.900 1.370 1.200 1.720}
test device-voltage-missing-wave {a node that the run did not save fails} -body {
    set gate {v(xdut.xarray.g0) {0 0 0 0}}
    device_voltage::figures [dict remove [dict merge $data $gate] v(b)] {0 1} {0 x0} \
        [list 0 [lindex $devices 1]] {}
} -returnCodes error -result {the run saved no v(b)}

cleanupTests
