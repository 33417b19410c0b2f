# Icarus runs of the trim register: tclsh benches/logic.tcl logic|logic_reset

set root [file normalize [file join [file dirname [info script]] ..]]

set benches {
    logic {
        files {benches/logic_tb.sv rtl/trim_ctrl.sv model/pawoctetlo_model.sv}
        figure failures
    }
    logic_reset {
        files {benches/logic_reset_tb.sv rtl/trim_ctrl.sv}
        figure unknown_outputs
    }
}

proc fail {message} {
    puts stderr "logic.tcl: $message"
    exit 1
}

# Runs a program, echoes what it printed, and fails on a non-zero exit
proc run {what args} {
    set status [catch {exec {*}$args 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    if {$output ne ""} {
        puts $output
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "$what exited with status [lindex $code 2]"
        }
        fail "$what did not run: $code"
    }
    return $output
}

if {[llength $argv] != 1 || ![dict exists $benches [lindex $argv 0]]} {
    fail "usage: tclsh benches/logic.tcl [join [dict keys $benches] |]"
}
set bench [lindex $argv 0]
set files [dict get $benches $bench files]
set figure [dict get $benches $bench figure]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic $bench]
}
file mkdir $work

set sources {}
foreach file $files {
    set path [file join $root $file]
    if {![file exists $path]} {
        fail "$file is missing"
    }
    lappend sources $path
}

# Compile and run
set image [file join $work $bench.vvp]
run iverilog iverilog -g2012 -o $image {*}$sources
set output [run vvp vvp -n $image]

# The count must be printed exactly once, as a whole number
set counts [regexp -all -inline -line "^$figure = (\\d+)\$" $output]
if {[llength $counts] != 2} {
    fail "the bench printed no single '$figure = N' line"
}
