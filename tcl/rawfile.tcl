# ngspice raw file reader

namespace eval raw {}

proc raw::read {path} {
    if {![file isfile $path]} {
        error "raw file $path does not exist"
    }
    set fd [open $path rb]
    set bytes [::read $fd]
    close $fd
    if {[string length $bytes] == 0} {
        error "raw file $path is empty"
    }

    set header [raw::header $bytes $path]
    set start [dict get $header start]
    set points [dict get $header points]
    set names [dict get $header names]
    set count [llength $names]
    set complex [expr {[dict get $header flags] eq "complex"}]

    if {[dict get $header format] eq "binary"} {
        set width [expr {$complex ? 16 : 8}]
        set size [expr {$points * $count * $width}]
        if {[string length $bytes] - $start < $size} {
            error "raw file $path is truncated: [expr {[string length $bytes] - $start}]\
                bytes of data, $points points of $count variables need $size"
        }
        binary scan $bytes @${start}q[expr {$size / 8}] numbers
        set end [expr {$start + $size}]
    } else {
        lassign [raw::ascii $bytes $start $points $count $complex $path] numbers end
    }

    # Only another plot may follow, so a header that undercounts the points is caught
    set rest [string range $bytes $end end]
    if {[string trim $rest] ne "" && ![regexp {^\s*Title:} $rest]} {
        error "raw file $path has data beyond $points points"
    }

    # Rows to columns
    set step [expr {$complex ? 2 : 1}]
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set index 0
    for {set point 0} {$point < $points} {incr point} {
        foreach name $names {
            if {$complex} {
                dict lappend data $name [lrange $numbers $index [expr {$index + 1}]]
            } else {
                dict lappend data $name [lindex $numbers $index]
            }
            incr index $step
        }
    }

    return [dict create title [dict get $header title] plotname [dict get $header plotname] \
        flags [dict get $header flags] points $points names $names data $data]
}

# Header of the first plot, up to and including its Binary: or Values: line
proc raw::header {bytes path} {
    set fields [dict create]
    set names {}
    set position 0
    set format ""
    while {$format eq ""} {
        set newline [string first \n $bytes $position]
        if {$newline < 0} {
            error "raw file $path: header ends without a Binary: or Values: line"
        }
        set line [string trimright [string range $bytes $position [expr {$newline - 1}]] \r]
        set position [expr {$newline + 1}]

        if {[regexp {^\s+(\S+)\s+(\S+)\s+(\S+)} $line -> index name type]} {
            if {![dict exists $fields variables]} {
                error "raw file $path: variable line before Variables: \"$line\""
            }
            if {$index ne [llength $names]} {
                error "raw file $path: variable index $index out of order"
            }
            set name [string tolower $name]
            if {$name in $names} {
                error "raw file $path: variable $name appears twice"
            }
            lappend names $name
            continue
        }
        if {[regexp {[^\t\x20-\x7e]} $line]} {
            error "raw file $path: binary data before a Binary: or Values: line"
        }
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            error "raw file $path: unparsed header line \"[string range $line 0 59]\""
        }
        set key [string tolower $key]
        switch -- $key {
            title - date - command - plotname - flags - option - offset - dimensions {
                dict set fields $key [string trim $value]
            }
            "no. variables" - "no. points" {
                if {![regexp {^\s*(\d+)\s*$} $value -> number]} {
                    error "raw file $path: bad count in \"$line\""
                }
                dict set fields $key [scan $number %d]
            }
            variables {
                if {[string trim $value] ne ""} {
                    error "raw file $path: unexpected text after Variables:"
                }
                dict set fields variables 1
            }
            binary - values {
                if {[string trim $value] ne ""} {
                    error "raw file $path: unexpected text after [string totitle $key]:"
                }
                set format $key
            }
            default {
                error "raw file $path: unknown header line \"$line\""
            }
        }
    }

    foreach key {title plotname flags "no. variables" "no. points" variables} {
        if {![dict exists $fields $key]} {
            error "raw file $path: header has no \"$key\" line"
        }
    }
    set words [dict get $fields flags]
    set flags [lindex $words 0]
    if {$flags ni {real complex} || [lsearch -exact $words unpadded] >= 0} {
        error "raw file $path: unsupported flags \"$words\""
    }
    if {[llength $names] != [dict get $fields "no. variables"]} {
        error "raw file $path: [llength $names] variables listed, header says\
            [dict get $fields "no. variables"]"
    }
    if {[llength $names] == 0} {
        error "raw file $path: no variables"
    }

    return [dict create title [dict get $fields title] plotname [dict get $fields plotname] \
        flags $flags points [dict get $fields "no. points"] names $names \
        format $format start $position]
}

# Values: section, each point an index followed by one value a variable
proc raw::ascii {bytes start points count complex path} {
    set end [string length $bytes]
    if {[regexp -indices -start $start -line {^Title:} $bytes match]} {
        set end [lindex $match 0]
    }
    set words [regexp -all -inline {\S+} [string range $bytes $start [expr {$end - 1}]]]
    set need [expr {$points * ($count + 1)}]
    if {[llength $words] < $need} {
        error "raw file $path is truncated: [llength $words] words of data,\
            $points points of $count variables need $need"
    }
    if {[llength $words] > $need} {
        error "raw file $path has data beyond $points points"
    }

    set numbers {}
    set index 0
    for {set point 0} {$point < $points} {incr point} {
        set label [lindex $words $index]
        if {![string is digit -strict $label] || [scan $label %d] != $point} {
            error "raw file $path: expected point $point, found \"$label\""
        }
        incr index
        foreach word [lrange $words $index [expr {$index + $count - 1}]] {
            set parts [split $word ,]
            if {[llength $parts] != ($complex ? 2 : 1)} {
                error "raw file $path: bad value \"$word\" at point $point"
            }
            foreach part $parts {
                if {![string is double -strict $part]} {
                    error "raw file $path: bad value \"$word\" at point $point"
                }
                lappend numbers [expr {double($part)}]
            }
        }
        incr index $count
    }
    return [list $numbers $end]
}
