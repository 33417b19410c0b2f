# Every trim code from -40 to 125 C at the resistor corners, on the extracted array

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches rc_trim.tcl]

namespace eval trim_temperature {
    variable temperatures {-40 0 27 85 125}
    variable sections {hp lp a1 a2 b1 b2}
    variable cells {lo_array lo_buffer lo_bias}
    variable limit_pct 3.0

    # The lock's resistor corners with the capacitor typical, ci_temp being the
    # corner's own temperature. Only the temperature is swept, so the MOS,
    # supply and mixer rail stay the corner's.
    variable corners {
        tt   {mos tt res typ hbt typ vdd 1.2 vmix 1.5 ci_temp 27}
        slow {mos ss res wcs hbt wcs vdd 1.08 vmix 1.35 ci_temp 125}
        fast {mos ff res bcs hbt bcs vdd 1.32 vmix 1.65 ci_temp -40}
    }
}

proc trim_temperature::write_file {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# Corner header like the one signoff gives a bench
proc trim_temperature::header {corner} {
    variable corners
    set models [file join [spice::env PDK_ROOT] ihp-sg13g2 libs.tech ngspice models]
    set setting [dict get $corners $corner]
    set mos [dict get $setting mos]
    set lines [list "* $corner"]
    foreach {file section} [list cornerMOSlv.lib mos_$mos cornerMOShv.lib mos_$mos \
            cornerRES.lib res_[dict get $setting res] cornerCAP.lib cap_typ \
            cornerHBT.lib hbt_[dict get $setting hbt] cornerDIO.lib dio_$mos] {
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".include [file join $models sg13g2_bondpad.lib]"
    lappend lines ".temp 27" ".param vdd=[dict get $setting vdd]" \
        ".param vmix=[dict get $setting vmix]"
    return [join $lines \n]\n
}

# Signed tau/tau_nom - 1 in % of each section; the shifter's p and n sides
# give the one further from nominal
proc trim_temperature::errors {taus} {
    set result [dict create]
    dict for {section nominal} $rc_trim::tau_nominal_ps {
        set worst ""
        foreach tau [dict get $taus $section] {
            set error [expr {($tau / $nominal - 1) * 100}]
            if {$worst eq "" || abs($error) > abs($worst)} {
                set worst $error
            }
        }
        dict set result $section $worst
    }
    return $result
}

# Largest |error| of one code over sections and the temperatures that gave a
# figure: {error section temperature count}, or empty if none did
proc trim_temperature::worst {results corner code} {
    variable temperatures
    set worst {}
    set count 0
    foreach temp $temperatures {
        set key [list $corner $code $temp]
        if {![dict exists $results $key]} {
            continue
        }
        incr count
        dict for {section error} [dict get $results $key] {
            if {$worst eq "" || abs($error) > abs([lindex $worst 0])} {
                set worst [list $error $section $temp]
            }
        }
    }
    if {$worst eq ""} {
        return {}
    }
    return [linsert $worst end $count]
}

# A worst value for a table, marked when some temperatures gave no figure
proc trim_temperature::cell {worst {unit ""}} {
    variable temperatures
    if {$worst eq ""} {
        return "no figure"
    }
    set text [format %.2f [expr {abs([lindex $worst 0])}]]$unit
    if {[lindex $worst 3] < [llength $temperatures]} {
        append text " ([lindex $worst 3] of [llength $temperatures] temperatures)"
    }
    return $text
}

proc trim_temperature::pct {value} {
    return [format %+.2f $value]
}

proc trim_temperature::plot {dir results picks png} {
    variable temperatures
    variable limit_pct
    set data [file join $dir worst.dat]
    set text ""
    foreach corner [dict keys $picks] {
        set code [dict get $picks $corner code]
        append text "# $corner code $code\n"
        foreach temp $temperatures {
            set key [list $corner $code $temp]
            if {![dict exists $results $key]} {
                continue
            }
            set errors [dict values [dict get $results $key]]
            append text "$temp [tcl::mathfunc::min {*}$errors] [tcl::mathfunc::max {*}$errors]\n"
        }
        append text \n\n
    }
    trim_temperature::write_file $data $text

    set script [file join $dir worst.gp]
    set lines [list \
        "set terminal pngcairo size 640,400 font 'sans,10'" \
        "set output '$png'" \
        "set xlabel 'temperature (C)'" \
        "set ylabel 'tau / tau_{nom} - 1 (%)'" \
        "set xrange \[-45:130\]" \
        "set yrange \[-4:4\]" \
        "set grid" \
        "set key bottom right" \
        "set title 'Trimmed sections after a 27 C read, capacitor typical'"]
    set curves [list "$limit_pct notitle lc 'red' dt 2" "-$limit_pct notitle lc 'red' dt 2"]
    set index 0
    foreach corner [dict keys $picks] {
        set colour [lindex {'black' 'blue' 'dark-green' 'orange'} [expr {$index % 4}]]
        set code [dict get $picks $corner code]
        lappend curves "'$data' index $index using 1:2:3 with filledcurves\
            lc $colour fs transparent solid 0.2 title '$corner, code $code'"
        lappend curves "'' index $index using 1:2 with linespoints lc $colour pt 7 notitle"
        lappend curves "'' index $index using 1:3 with linespoints lc $colour pt 7 notitle"
        incr index
    }
    lappend lines "plot [join $curves {, }]"
    trim_temperature::write_file $script [join $lines \n]\n
    file delete $png
    exec -ignorestderr gnuplot $script
    if {![file isfile $png]} {
        error "gnuplot wrote no $png"
    }
}

proc trim_temperature::record {results picks failures run} {
    variable temperatures
    variable sections
    variable corners
    variable limit_pct

    set text "# Trim against temperature\n\n"
    append text "This record is generated by `tcl/trim_temperature_sweep.tcl`\
        (`make trim-temperature-sweep`). Do not edit it.\
        [dict get $run text]\n\n"
    append text "The production trim reads the replica once at 27 C, and the code then holds\
        over the whole temperature range. The CI corners see each resistor corner at one\
        temperature only, so here every code is measured by the rc_trim bench\
        (`rc_trim::measure`) on the extracted array at\
        [join [lrange $temperatures 0 end-1] {, }] and [lindex $temperatures end] C, at the\
        resistor corners tt, slow and fast with the capacitor typical. MOS, supply and\
        mixer rail stay at the corner's values. The errors are tau/tau_nom - 1 in %, and\
        the shifter sections give the side (p or n) that is further from nominal. The\
        specification's limit is $limit_pct % at every resistor corner.\n\n"

    append text "## Code picked at 27 C\n\n"
    append text "The code is the one that the production read gives at 27 C\
        (`tester::replica_ratio`, with the part unpowered).\n\n"
    append text "| corner | MOS / resistor / supply | replica ratio | code | worst over temperature |\
        section | at | worst at the CI temperature |\n"
    append text "|---|---|---|---|---|---|---|---|\n"
    foreach corner [dict keys $picks] {
        set setting [dict get $corners $corner]
        set code [dict get $picks $corner code]
        set worst [trim_temperature::worst $results $corner $code]
        set cell [trim_temperature::cell $worst " %"]
        if {$worst eq ""} {
            set cell "no figure"
            set worst {{} - -}
        }
        set ci [dict get $setting ci_temp]
        set ci_cell "no figure"
        if {[dict exists $results [list $corner $code $ci]]} {
            set ci_worst 0.0
            foreach error [dict values [dict get $results [list $corner $code $ci]]] {
                set ci_worst [expr {max($ci_worst, abs($error))}]
            }
            set ci_cell "[format %.2f $ci_worst] %"
        }
        append text "| $corner | [dict get $setting mos] / [dict get $setting res] /\
            [dict get $setting vdd] V | [format %.4f [dict get $picks $corner ratio]] | $code |\
            $cell | [lindex $worst 1] | [lindex $worst 2] C | $ci_cell at $ci C |\n"
    }
    append text "\n!\[Largest and smallest section error of the picked code\](trim_temperature.png)\n\n"

    append text "## Picked code against temperature\n\n"
    append text "| corner | code | temperature (C) | [join $sections { | }] |\n"
    append text "|---|---|---|[string repeat ---| [llength $sections]]\n"
    foreach corner [dict keys $picks] {
        set code [dict get $picks $corner code]
        foreach temp $temperatures {
            set key [list $corner $code $temp]
            if {![dict exists $results $key]} {
                continue
            }
            set row [lmap section $sections {trim_temperature::pct [dict get $results $key $section]}]
            append text "| $corner | $code | $temp | [join $row { | }] |\n"
        }
    }

    append text "\n## Every code, worst over temperature\n\n"
    append text "Each entry is the largest |tau/tau_nom - 1| of any section at any of the\
        [llength $temperatures] temperatures, in %. The codes next to the picked one show what a part that reads\
        near a boundary between codes can reach.\n\n"
    append text "| code | [join [dict keys $picks] { | }] |\n"
    append text "|---|[string repeat ---| [dict size $picks]]\n"
    for {set code 0} {$code < 16} {incr code} {
        set row {}
        foreach corner [dict keys $picks] {
            set cell [trim_temperature::cell [trim_temperature::worst $results $corner $code]]
            if {$code == [dict get $picks $corner code]} {
                set cell "**$cell**"
            }
            lappend row $cell
        }
        append text "| $code | [join $row { | }] |\n"
    }

    append text "\n## Every code and temperature\n\n"
    append text "| corner | code | temperature (C) | [join $sections { | }] |\n"
    append text "|---|---|---|[string repeat ---| [llength $sections]]\n"
    foreach corner [dict keys $picks] {
        for {set code 0} {$code < 16} {incr code} {
            foreach temp $temperatures {
                set key [list $corner $code $temp]
                if {![dict exists $results $key]} {
                    continue
                }
                set row [lmap section $sections {
                    trim_temperature::pct [dict get $results $key $section]
                }]
                append text "| $corner | $code | $temp | [join $row { | }] |\n"
            }
        }
    }

    if {[dict size $failures] > 0} {
        append text "\n## Runs without a figure\n\n"
        append text "The rc_trim measurement refused these runs with the message given, so\
            the tables above leave them out.\n\n"
        append text "| corner | code | temperature (C) | message |\n|---|---|---|---|\n"
        dict for {key message} $failures {
            append text "| [join $key { | }] | [string map {| /} $message] |\n"
        }
    }
    return $text
}

# Commit and state of the tree that the run measures, read before the run writes
# its own plot and record into doc/
proc trim_temperature::tree_state {} {
    global root
    set commit unknown
    set changes ""
    catch {
        set commit [exec git -C $root rev-parse --short HEAD]
        set changes [exec git -C $root status --porcelain --untracked-files=no]
    }
    set tree [expr {$changes eq "" ? "" : " with local changes to [llength [split $changes \n]] files"}]
    return "$commit$tree"
}

proc trim_temperature::run_info {extracted state started seconds} {
    set text "Run on commit $state, from [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1]\
        UTC for [expr {$seconds / 60}] min, on the extraction `$extracted`."
    return [dict create text $text]
}

proc trim_temperature::main {extracted dir} {
    variable temperatures
    variable corners
    variable cells
    global root

    if {![file isfile $extracted]} {
        error "extracted netlist $extracted does not exist"
    }
    set started [clock seconds]
    set state [trim_temperature::tree_state]
    file mkdir $dir
    set includes {}
    foreach cell $cells {
        if {$cell eq "lo_array"} {
            lappend includes ".include [file normalize $extracted]"
        } else {
            lappend includes ".include [file join $root cells $cell.spice]"
        }
    }
    set netlist [file join $dir netlist.spice]
    trim_temperature::write_file $netlist [join $includes \n]\n
    set ::env(SIGNOFF_NETLIST) [file normalize $netlist]

    set results [dict create]
    set failures [dict create]
    set picks [dict create]
    foreach corner [dict keys $corners] {
        set corner_dir [file normalize [file join $dir $corner]]
        file mkdir $corner_dir
        trim_temperature::write_file [file join $corner_dir header.spice] \
            [trim_temperature::header $corner]
        set ::env(SIGNOFF_HEADER) [file join $corner_dir header.spice]

        # production read at 27 C
        set ratio [tester::replica_ratio $corner_dir]
        set code [trim::code_for_ratio $ratio]
        dict set picks $corner [dict create ratio $ratio code $code]
        puts [format "%s: replica ratio %.4f, code %d" $corner $ratio $code]

        for {set sweep_code 0} {$sweep_code < 16} {incr sweep_code} {
            foreach temp $temperatures {
                set key [list $corner $sweep_code $temp]
                if {[catch {rc_trim::measure $corner_dir $sweep_code $temp} taus]} {
                    dict set failures $key $taus
                    puts "$corner code $sweep_code at $temp C: $taus"
                    continue
                }
                dict set results $key [trim_temperature::errors $taus]
            }
            set worst [trim_temperature::worst $results $corner $sweep_code]
            if {$worst ne ""} {
                puts [format "%s code %2d: worst %+.2f %% (%s at %s C)" $corner $sweep_code {*}$worst]
            }
        }
    }

    set lines {}
    dict for {key errors} $results {
        lappend lines "$key [lmap error [dict values $errors] {format %.4f $error}]"
    }
    trim_temperature::write_file [file join $dir results.txt] \
        "# corner code temperature [dict keys $rc_trim::tau_nominal_ps] (tau/tau_nom - 1 in %)\n[join $lines \n]\n"

    set png [file join $root doc trim_temperature.png]
    trim_temperature::plot $dir $results $picks $png
    set run [trim_temperature::run_info $extracted $state $started [expr {[clock seconds] - $started}]]
    set text [trim_temperature::record $results $picks $failures $run]
    trim_temperature::write_file [file join $root doc trim_temperature.md] $text

    # A missing run leaves its code without a figure, so the sweep fails
    if {[dict size $failures] > 0} {
        error "[dict size $failures] runs gave no figure (listed in doc/trim_temperature.md)"
    }
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tcl/trim_temperature_sweep.tcl EXTRACTED_LO_ARRAY OUTPUT_FOLDER"
    exit 1
}
if {[catch {trim_temperature::main {*}$argv} message]} {
    puts stderr "trim_temperature_sweep: $message"
    exit 1
}
