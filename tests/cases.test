# The committed cases match what tests/make_cases.tcl writes now

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    pawoctetlo_cases_[pid]]

proc contents {path} {
    set fd [open $path rb]
    set bytes [read $fd]
    close $fd
    # ngspice stamps its raw files with the date of the run
    regsub -all -line {^Date: .*$} $bytes {} bytes
    return $bytes
}

test cases-regenerated {every case is as make_cases.tcl writes it} -setup {
    file delete -force $scratch
} -body {
    exec [info nameofexecutable] [file join $root tests make_cases.tcl] $scratch
    set differences {}
    set committed [lsort [lmap path [glob -directory $cases *] {file tail $path}]]
    set written [lsort [lmap path [glob -directory $scratch *] {file tail $path}]]
    if {$committed ne $written} {
        lappend differences "files differ: committed $committed, written $written"
    }
    foreach name $written {
        if {$name in $committed
                && [contents [file join $cases $name]] ne [contents [file join $scratch $name]]} {
            lappend differences $name
        }
    }
    set differences
} -cleanup {
    file delete -force $scratch
} -result {}

cleanupTests
