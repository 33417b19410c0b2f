# ngspice runs for the command benches

namespace eval spice {
    variable osdi {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi}
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # The mixer load's npn13G2 (self-heating VBIC) loses the operating point in
    # gmin and source stepping at some corners and mismatch samples; a 1 Tohm
    # shunt on every node lets the homotopy through and is far below any
    # admittance that a bench reads.
    variable options ".options method=gear reltol=1e-4 rshunt=1e12"
}

proc spice::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

# Corner header from signoff. With a temperature given, its .temp line is replaced,
# because the production test reads the replica at 27 C whatever the corner.
proc spice::header {{temp ""}} {
    set path [spice::env SIGNOFF_HEADER]
    set fd [open $path]
    set text [read $fd]
    close $fd
    if {$temp ne ""} {
        set count [regsub -line -nocase {^\.temp\s.*$} $text ".temp $temp" text]
        if {$count != 1} {
            error "header $path has $count .temp lines, expected one"
        }
    }
    return $text
}

proc spice::netlist {} {
    set path [spice::env SIGNOFF_NETLIST]
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    return $path
}

proc spice::root {} {
    variable root
    return $root
}

proc spice::write_init {dir} {
    variable osdi
    set pdk [spice::env PDK_ROOT]
    set fd [open [file join $dir .spiceinit] w]
    puts $fd "set num_threads=1"
    puts $fd "set ng_nomodcheck"
    foreach file $osdi {
        puts $fd "osdi $pdk/ihp-sg13g2/libs.tech/ngspice/osdi/$file"
    }
    close $fd
}

# Run one deck in its own folder and return what ngspice printed. Any error, a
# failed measure or a non-converged point stops the bench, since a figure taken
# from a broken run would be a silent pass.
proc spice::run {deck} {
    set deck [file normalize $deck]
    set dir [file dirname $deck]
    spice::write_init $dir
    set log [file rootname $deck].log
    set here [pwd]
    cd $dir
    set status [catch {
        exec -ignorestderr ngspice -b [file tail $deck] < /dev/null > $log 2>@1
    } message]
    cd $here
    set fd [open $log]
    set text [read $fd]
    close $fd
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    foreach pattern {
        {(?i)^\s*error}
        {(?i)timestep too small}
        {(?i)simulation interrupted}
        {(?i)measure.*failed}
        {(?i)no convergence}
        {(?i)^doAnalyses:}
    } {
        if {[regexp -line -- $pattern $text line]} {
            error "ngspice reported a failure in $deck: $line"
        }
    }
    return $text
}

# Lines of the form "name = number" printed by echo or meas
proc spice::values {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc spice::value {values name} {
    if {![dict exists $values $name]} {
        error "ngspice printed no value for $name"
    }
    return [dict get $values $name]
}
