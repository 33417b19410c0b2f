# Datasheet plots from one whole sign-off run of signoff/pawoctetlo.toml
#
# Usage: tclsh doc/plots.tcl RUN_FOLDER SWEEP_FOLDER LABEL
# RUN_FOLDER is that run's build/signoff/pawoctetlo, SWEEP_FOLDER the work folder of
# make trim-temperature-sweep; LABEL names the runs on every plot.

set root [file normalize [file join [file dirname [info script]] ..]]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh doc/plots.tcl RUN_FOLDER SWEEP_FOLDER LABEL"
    exit 2
}
lassign $argv run sweep label
set spec [file join $run spec]
set work [file join $root build/plots]
file mkdir $work

set corners {tt slow fast slow_cold fast_hot ss_bcs ss_bcs_cold ff_wcs}

proc read_file {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc write_file {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# values.csv: row, where, value, unit, netlist
proc read_values {path} {
    set result {}
    foreach line [lrange [split [string trim [read_file $path]] \n] 1 end] {
        set fields [split $line ,]
        if {[llength $fields] < 3} {
            error "$path: unparsed line \"$line\""
        }
        lassign $fields row where value
        dict lappend result $row [list $where $value]
    }
    return $result
}

# value of one row at a corner, flo and optional supply; an absent point is an error
proc point {values row corner flo {vdd ""}} {
    set where "$corner flo=[format %.1f $flo]"
    if {$vdd ne ""} {
        append where " vdd=$vdd"
    }
    foreach entry [dict get $values $row] {
        if {[lindex $entry 0] eq $where} {
            return [lindex $entry 1]
        }
    }
    error "row $row has no value at \"$where\""
}

# name = value line of a bench's log
proc logged {path name} {
    if {![regexp -line "^$name = (\\S+)" [read_file $path] -> value]} {
        error "$path has no line \"$name = ...\""
    }
    return $value
}

# list after "name:" in a bench's log
proc logged_list {path name} {
    if {![regexp -line "^$name: (.+)$" [read_file $path] -> value]} {
        error "$path has no line \"$name: ...\""
    }
    return $value
}

proc gnuplot {script} {
    global work
    set path [file join $work plot.gp]
    write_file $path $script
    exec gnuplot $path
}

set terminal "set terminal pngcairo size 720,440 font 'sans,10' noenhanced"
set flos {2.5e9 2.75e9 3.0e9}
set values [read_values [file join $spec values.csv]]

# one data file a corner, flo in GHz against the rows given
proc corner_data {name rows {vdd ""}} {
    global values corners flos work
    set files {}
    set list $corners
    if {$vdd ne ""} {
        set list fast_hot
    }
    foreach corner $list {
        set text ""
        foreach flo $flos {
            append text [expr {$flo / 1e9}]
            foreach row $rows {
                append text " " [point $values $row $corner $flo $vdd]
            }
            append text \n
        }
        set path [file join $work $name.$corner[expr {$vdd ne "" ? "_$vdd" : ""}].dat]
        write_file $path $text
        lappend files $corner $path
    }
    return $files
}

proc curves {files column style {suffix ""}} {
    set parts {}
    set index 1
    foreach {corner path} $files {
        set title [expr {$suffix eq "-" ? "notitle" : "title '$corner$suffix'"}]
        lappend parts "'$path' using 1:$column with $style lc $index $title"
        incr index
    }
    return [join $parts ", "]
}

# adjacent-phase error after trim
set files [corner_data phase_err phase_err]
set low [corner_data phase_err_low phase_err_low_supply 1.08]
gnuplot "$terminal
set output '[file join $root doc/phase_err.png]'
set title 'Adjacent-phase error after trim ($label)'
set xlabel 'flo (GHz)'
set ylabel 'deg'
set key outside right
set grid
set yrange \[0:3.5\]
plot [curves $files 2 linespoints], [curves $low 2 {linespoints dt 2} { 1.08 V}], 3.0 with lines lc 'black' dt 3 title 'limit'
"

# amplitude imbalance before and after trim
set files [corner_data amp_imb {amp_imb amp_imb_untrimmed}]
gnuplot "$terminal
set output '[file join $root doc/amp_imb.png]'
set title 'Amplitude imbalance after trim (solid) and at code 7 (dashed) ($label)'
set xlabel 'flo (GHz)'
set ylabel 'dB'
set key outside right
set grid
set yrange \[0:1.6\]
plot [curves $files 2 linespoints], [curves $files 3 {lines dt 2} -], 1.5 with lines lc 'black' dt 3 title 'limit'
"

# swing per pair
set files [corner_data swing swing]
set low [corner_data swing_low swing_low_supply 1.08]
gnuplot "$terminal
set output '[file join $root doc/swing.png]'
set title 'Output swing per pair into the mixer load after trim ($label)'
set xlabel 'flo (GHz)'
set ylabel 'mV pk diff'
set key outside right
set grid
plot [curves $files 2 linespoints], [curves $low 2 {linespoints dt 2} { 1.08 V}], 250 with lines lc 'black' dt 3 title 'limit'
"

# model against transistors, the eight steps at tt and 2.75 GHz
set log [file join $spec model tt_flo_2750000000.0 command.log]
set text ""
foreach k {0 1 2 3 4 5 6 7} model [logged_list $log {model steps}] \
        transistor [logged_list $log {transistor steps}] {
    append text "$k.5 [expr {$model - 45}] [expr {$transistor - 45}]\n"
}
write_file [file join $work model_steps.dat] $text
gnuplot "$terminal
set output '[file join $root doc/model_steps.png]'
set title 'Adjacent steps at tt, 2.75 GHz, code [logged $log trim_code]: err_deg [format %.3f [logged $log err_deg]] ($label)'
set xlabel 'step, OUTk to OUTk+1'
set ylabel 'step - 45 deg (deg)'
set xtics 0,1,8
set xrange \[0:8\]
set grid
set key top left
set style fill solid 0.6
set boxwidth 0.35
plot '[file join $work model_steps.dat]' using (\$1 - 0.18):2 with boxes lc 'blue' title 'model', \\
     '' using (\$1 + 0.18):3 with boxes lc 'orange' title 'transistors'
"

# time constant before trim (code 7) and after it, against temperature
if {![regexp {Run on commit ([0-9a-f]+)} [read_file [file join $root doc/trim_temperature.md]] -> sweep_commit]} {
    error "doc/trim_temperature.md names no commit"
}
set results {}
foreach line [split [read_file [file join $sweep results.txt]] \n] {
    if {[string match #* $line] || [string trim $line] eq ""} {
        continue
    }
    set errors [lrange $line 3 end]
    set worst 0.0
    foreach value $errors {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    dict set results [lrange $line 0 1] [lindex $line 2] $worst
}
set curves {}
set index 1
foreach corner {tt slow fast} {
    set picked [logged [file join $spec lo $corner\_flo_2750000000.0 command.log] trim_code]
    foreach code [lsort -unique [list 7 $picked]] {
        if {![dict exists $results [list $corner $code]]} {
            error "the sweep has no code $code at $corner"
        }
        set text ""
        dict for {temp worst} [dict get $results [list $corner $code]] {
            append text "$temp $worst\n"
        }
        set path [file join $work tau_$corner\_$code.dat]
        write_file $path $text
        set style [expr {$code == $picked ? "linespoints pt 7" : "linespoints pt 6 dt 2"}]
        set what [expr {$code == $picked ? "after trim" : "before trim"}]
        lappend curves "'$path' using 1:2 with $style lc $index title '$corner, code $code, $what'"
    }
    incr index
}
gnuplot "$terminal
set output '[file join $root doc/tau_trim.png]'
set title 'Largest section error of tau, before trim (code 7) and after it (sweep on $sweep_commit)'
set xlabel 'temperature (C)'
set ylabel 'tau / tau_nom - 1 (%)'
set xrange \[-45:130\]
set key outside right
set grid
plot [join $curves {, }], 3 with lines lc 'black' dt 3 title 'limit', -3 with lines lc 'black' dt 3 notitle
"
