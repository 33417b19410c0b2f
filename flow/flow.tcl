# Trim register through OpenROAD-flow-scripts, then timing and routing figures

set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]

proc fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
    fail "FLOW_HOME is not set"
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] orfs]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work

set cores 2
if {[info exists env(NUM_CORES)] && [string is integer -strict $env(NUM_CORES)]} {
    set cores $env(NUM_CORES)
}

# Yosys and abc leave their scratch files in TMPDIR
set env(TMPDIR) /tmp

# The flow runs from the work folder, so nothing lands in FLOW_HOME
set log [file join $work flow.log]
set make [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $flow_dir config.mk] \
    FLOW_HOME=$env(FLOW_HOME) WORK_HOME=$work NUM_CORES=$cores finish]
puts "running the flow, log in $log"
set status [catch {exec {*}$make >& $log} result]
if {$status} {
    set channel [open $log]
    set lines [split [read $channel] \n]
    close $channel
    puts [join [lrange $lines end-40 end] \n]
    fail "the flow stopped: $result"
}

set results [file join $work results ihp-sg13g2 trim_ctrl base]
set reports [file join $work reports ihp-sg13g2 trim_ctrl base]
set logs [file join $work logs ihp-sg13g2 trim_ctrl base]
foreach file [list $results/6_final.odb $results/6_final.spef] {
    if {![file exists $file]} {
        fail "[file tail $file] was not written"
    }
}

# Routing violations from the detailed router's last report. The router writes the
# report even when it is clean, so a missing report means it never finished.
set drc_report [file join $reports 5_route_drc.rpt]
if {![file exists $drc_report]} {
    fail "the detailed router's report [file tail $drc_report] is missing"
}
set channel [open $drc_report]
set violations [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel

# Cross-check against the count that the router logs after its last iteration
set channel [open [file join $logs 5_2_route.log]]
set counts [regexp -all -inline -line {Number of violations = (\d+)} [read $channel]]
close $channel
if {[llength $counts] == 0} {
    fail "the detailed router's log gives no violation count"
}
if {[lindex $counts end] != $violations} {
    fail "the router logged [lindex $counts end] violations and its report lists $violations"
}

# Timing of the final design at slow and fast with the 5 % derate
set sta_log [file join $work sta.log]
set env(FLOW_RESULTS) $results
set env(FLOW_SDC) [file join $flow_dir trim_ctrl.sdc]
set status [catch {
    exec openroad -no_init -no_splash -exit [file join $flow_dir sta.tcl] >& $sta_log
} result]
set channel [open $sta_log]
set sta_output [read $channel]
close $channel
if {$status} {
    puts $sta_output
    fail "timing did not run: $result"
}

foreach figure {setup_slack_ns hold_slack_ns} {
    if {![regexp -line "^$figure = (\\S+)\$" $sta_output -> value($figure)]
        || ![string is double -strict $value($figure)]} {
        puts $sta_output
        fail "timing gave no $figure"
    }
}
puts [string trim [join [regexp -all -inline -line {^corner .*$} $sta_output] \n]]

puts "setup_slack_ns = $value(setup_slack_ns)"
puts "hold_slack_ns = $value(hold_slack_ns)"
puts "route_violations = $violations"
