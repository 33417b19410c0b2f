# Production trim: replica reading to trim code

namespace eval trim {
    variable table_file [file join [file dirname [file normalize [info script]]] trim_table.tcl]
    variable loaded 0
}

proc trim::positive {value what} {
    if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
        error "$what must be a positive number, not \"$value\""
    }
}

# The table is sourced in a child interpreter and checked there, so a broken
# file never replaces a good table.
proc trim::load_table {path} {
    if {![file isfile $path]} {
        error "trim table $path does not exist"
    }
    set child [interp create]
    set status [catch {
        $child eval [list source $path]
        foreach name {replica_nominal_ohm test_current_a centres} {
            if {![$child eval [list info exists ::trim::$name]]} {
                error "trim table $path does not set $name"
            }
            set value($name) [$child eval [list set ::trim::$name]]
        }
    } message]
    interp delete $child
    if {$status} {
        error "trim table $path: $message"
    }

    trim::positive $value(replica_nominal_ohm) "replica_nominal_ohm in $path"
    trim::positive $value(test_current_a) "test_current_a in $path"
    set centres $value(centres)
    if {[catch {dict size $centres}] || [llength $centres] != 32} {
        error "trim table $path: centres must pair codes 0 to 15 with ratios"
    }
    set previous Inf
    for {set code 0} {$code < 16} {incr code} {
        set key [lindex $centres [expr {2 * $code}]]
        set centre [lindex $centres [expr {2 * $code + 1}]]
        if {$key ne $code} {
            error "trim table $path: expected code $code, found \"$key\""
        }
        trim::positive $centre "centre of code $code in $path"
        if {$centre >= $previous} {
            error "trim table $path: centres do not fall strictly from code [expr {$code - 1}]\
                to $code"
        }
        set previous $centre
    }

    variable replica_nominal_ohm $value(replica_nominal_ohm)
    variable test_current_a $value(test_current_a)
    variable table $centres
    variable loaded 1
    return $path
}

proc trim::table {} {
    variable loaded
    variable table_file
    if {!$loaded} {
        trim::load_table $table_file
    }
    variable table
    return $table
}

proc trim::ratio {volts amps} {
    trim::table
    variable replica_nominal_ohm
    trim::positive $volts "replica voltage"
    trim::positive $amps "test current"
    return [expr {double($volts) / ($amps * $replica_nominal_ohm)}]
}

# Ratios that the table can trim: half a step beyond each end centre
proc trim::range {} {
    set table [trim::table]
    set top [dict get $table 0]
    set bottom [dict get $table 15]
    set high [expr {$top + ($top - [dict get $table 1]) / 2.0}]
    set low [expr {$bottom - ([dict get $table 14] - $bottom) / 2.0}]
    return [list $low $high]
}

# Nearest centre. A tie within rounding keeps the lower code, because the
# search runs upward and only a clearly smaller distance moves it. A ratio
# outside the table is an open or shorted RREP or a wrong part, never an end
# code, so it fails.
proc trim::code_for_ratio {ratio} {
    set table [trim::table]
    trim::positive $ratio "resistance ratio"
    lassign [trim::range] low high
    if {$ratio < $low || $ratio > $high} {
        error [format "resistance ratio %.4g is outside the code table's range %.4f to %.4f" \
            $ratio $low $high]
    }
    set best ""
    dict for {code centre} $table {
        set distance [expr {abs($ratio - $centre)}]
        if {$best eq "" || $distance < $best - 1e-12} {
            set best $distance
            set result $code
        }
    }
    return $result
}

proc trim::code_for_reading {volts amps} {
    set ratio [trim::ratio $volts $amps]
    if {[catch {trim::code_for_ratio $ratio} result]} {
        error "replica reading $volts V at $amps A: $result"
    }
    return $result
}

proc trim::bits {code} {
    if {![regexp {^[0-9]+$} $code] || [scan $code %d] > 15} {
        error "trim code must be an integer from 0 to 15, not \"$code\""
    }
    set code [scan $code %d]
    return [lmap bit {0 1 2 3} {expr {($code >> $bit) & 1}}]
}

proc trim::test_current {} {
    trim::table
    variable test_current_a
    return $test_current_a
}
