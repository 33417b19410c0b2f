# Typical parameters of the model from the block runs, written into its defaults
#
# Usage: tclsh model/defaults.tcl DIR
# DIR holds the signoff sim runs of the model_parameters bench at tt: tt_2750 (2.75 GHz,
# 1.2 V), tt_2500, tt_3000, tt_2750_v108 and tt_2750_v132.

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh model/defaults.tcl DIR"
    exit 2
}
set dir [lindex $argv 0]

proc load_params {dir run} {
    set paths [glob -nocomplain [file join $dir $run spec * * model.params]]
    if {[llength $paths] != 1} {
        error "expected one model.params under [file join $dir $run], found [llength $paths]"
    }
    set fd [open [lindex $paths 0]]
    set params [dict create]
    foreach line [split [read $fd] \n] {
        if {[llength $line] == 2 && [string is double -strict [lindex $line 1]]} {
            dict set params {*}$line
        } elseif {[string trim $line] ne ""} {
            error "[lindex $paths 0]: bad line \"$line\""
        }
    }
    close $fd
    return $params
}

proc unwrap {value reference} {
    return [expr {$value - 360.0 * round(($value - $reference) / 360.0)}]
}

foreach run {tt_2750 tt_2500 tt_3000 tt_2750_v108 tt_2750_v132} {
    set run_params($run) [load_params $dir $run]
}
set base $run_params(tt_2750)
set result $base

# A buffer quantity is brought back to the reference gate level with its slope
# before the shapes are taken, because the model applies the slopes itself.
proc at_reference {params base quantity path} {
    set value [dict get $params ${quantity}_$path]
    set slopes {gain gain delay_deg delay h3 h3 h3_deg h3_deg}
    if {![dict exists $slopes $quantity]} {
        return $value
    }
    set decibels [expr {20 * log10([dict get $params gate_$path] / [dict get $base gate_$path])}]
    set slope [dict get $base [dict get $slopes $quantity]_slope_$path]
    if {$quantity in {gain h3}} {
        return [expr {$value / 10 ** ($slope * $decibels / 20)}]
    }
    set value [unwrap $value [dict get $base ${quantity}_$path]]
    return [expr {$value - $slope * $decibels}]
}

# quadratic through 2.5, 2.75 and 3.0 GHz, linear from 1.08 to 1.32 V
proc shape {name centre low high vlow vhigh} {
    upvar result result
    dict set result ${name}_df1 [expr {($high - $low) / 2}]
    dict set result ${name}_df2 [expr {($high + $low) / 2 - $centre}]
    dict set result ${name}_dv [expr {($vhigh - $vlow) / (1.32 - 1.08)}]
}

foreach quantity {gin cin gain delay_deg h3 h3_deg} {
    foreach path {a b} {
        set values [lmap run {tt_2500 tt_3000 tt_2750_v108 tt_2750_v132} {
            at_reference $run_params($run) $base $quantity $path
        }]
        shape ${quantity}_$path [dict get $base ${quantity}_$path] {*}$values
    }
}
foreach quantity {gbase cbase} {
    shape $quantity [dict get $base $quantity] {*}[lmap run {tt_2500 tt_3000 tt_2750_v108 tt_2750_v132} {
        dict get $run_params($run) $quantity
    }]
}

# rewrite the body of the defaults task
set path [file join $root model/pawoctetlo_model.sv]
set fd [open $path]
set text [read $fd]
close $fd
# the commit that the runs were made on, as the first line of the task
if {[catch {exec git -C $root describe --always --dirty} commit]} {
    error "no git commit for the runs: $commit"
}
set lines [list "        // from make model-defaults on commit $commit"]
dict for {name value} $result {
    lappend lines [format "        default_value(\"%s\", %.8g);" $name $value]
}
set pattern {(    task automatic defaults;\n).*?(    endtask)}
if {[regsub $pattern $text "\\1[join $lines \n]\n\\2" text] != 1} {
    error "$path has no defaults task"
}
set fd [open $path w]
puts -nonewline $fd $text
close $fd
puts "wrote [dict size $result] defaults into $path"
