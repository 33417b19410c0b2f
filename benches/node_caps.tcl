# Extracted capacitance on every filter node of the drawn array

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl node_caps.tcl]

if {![info exists env(SIGNOFF_NETLIST)]} {
    puts stderr "SIGNOFF_NETLIST is not set"
    exit 1
}
if {[catch {
    set fd [open $env(SIGNOFF_NETLIST)]
    set text [read $fd]
    close $fd
    set figures [node_caps::figures [node_caps::read $text]]
} message]} {
    puts stderr "node_caps: $message"
    exit 1
}

dict for {net femto} [dict get $figures nodes] {
    puts [format "%s_ff = %.4g" $net $femto]
}
puts [format "filter_node_ff = %.4g" [dict get $figures filter_node_ff]]
puts [format "branch_spread_ff = %.4g" [dict get $figures branch_spread_ff]]
puts "worst node [dict get $figures worst], widest stage [dict get $figures spread_stage]"
