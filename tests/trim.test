# Tests of the production trim on the tables in tests/cases

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trim.tcl]

proc table {name} {
    return [file join $::root tests cases trim_table_$name.tcl]
}

# A fresh interpreter with trim.tcl sourced and nothing loaded
proc fresh {script} {
    set child [interp create]
    set status [catch {
        $child eval [list source [file join $::root tcl trim.tcl]]
        $child eval $script
    } result]
    interp delete $child
    return -code $status $result
}

trim::load_table [table good]

# Ratios to codes; centres are 1/(0.86 + 0.02 code) to four places
test trim-centres {each centre maps to its own code} -body {
    lmap {code centre} $trim::table {expr {[trim::code_for_ratio $centre] == $code}}
} -result [lrepeat 16 1]
test trim-near {ratios between centres go to the nearer one} -body {
    lmap ratio {1.05 1.03 0.995 0.95 0.93} {trim::code_for_ratio $ratio}
} -result {5 6 7 10 11}
test trim-end-high {up to half a step above the top centre gives code 0} -body {
    lmap ratio {1.1628 1.17 1.1759} {trim::code_for_ratio $ratio}
} -result {0 0 0}
test trim-end-low {up to half a step below the bottom centre gives code 15} -body {
    lmap ratio {0.8621 0.858 0.8546} {trim::code_for_ratio $ratio}
} -result {15 15 15}
foreach {name ratio} {above 1.1761 far-above 3.0 below 0.8545 far-below 1e-3} {
    test trim-outside-$name "ratio $ratio outside the table fails" -body {
        trim::code_for_ratio $ratio
    } -returnCodes error -result [format "resistance ratio %.4g is outside the code table's\
        range 0.8545 to 1.1760" $ratio]
}
test trim-midway {midway picks the lower code, either side does not} -body {
    lmap ratio {0.9902 0.99021 0.99019 1.1496 0.86965 1.05275} {trim::code_for_ratio $ratio}
} -result {7 7 8 0 14 4}
test trim-ratio {voltage over current times the nominal replica} -body {
    lmap {volts amps} {0.18352 100e-6 0.09176 50e-6 0.2 100e-6} {format %.9f [trim::ratio $volts $amps]}
} -result {1.000000000 1.000000000 1.089799477}
test trim-reading {readings to codes} -body {
    list [trim::code_for_reading 0.18352 100e-6] [trim::code_for_reading 0.19 100e-6] \
        [trim::code_for_reading 0.16 100e-6] [trim::code_for_reading 0.21 100e-6]
} -result {7 5 14 1}

# Readings at and beyond the ends of the table (0.15683 to 0.21582 V at 100 uA)
test trim-reading-ends {just inside each end gives the end code} -body {
    list [trim::code_for_reading 0.2158 100e-6] [trim::code_for_reading 0.1569 100e-6]
} -result {0 15}
foreach {name volts ratio} {
    open 2.0 10.9
    short 0.003 0.01635
    just-high 0.2159 1.176
    just-low 0.1568 0.8544
} {
    test trim-reading-$name "a reading of $volts V at 100 uA fails and names itself" -body {
        trim::code_for_reading $volts 100e-6
    } -returnCodes error -result "replica reading $volts V at 100e-6 A: resistance ratio $ratio\
        is outside the code table's range 0.8545 to 1.1760"
}

# Bits, TRIM0 first
test trim-bits {asymmetric codes and both ends} -body {
    lmap code {0 1 6 8 11 15} {trim::bits $code}
} -result {{0 0 0 0} {1 0 0 0} {0 1 1 0} {0 0 0 1} {1 1 0 1} {1 1 1 1}}
foreach {name code} {high 16 negative -1 fraction 7.0 text seven hex 0x7 empty {}} {
    test trim-bits-$name "bits of \"$code\" fail" -body {
        trim::bits $code
    } -returnCodes error -match glob -result {trim code must be an integer from 0 to 15*}
}

# Wrong readings
foreach {name volts amps} {zero-volts 0 100e-6 negative-volts -0.18 100e-6 text-volts 0.1x 100e-6
        zero-amps 0.18 0 negative-amps 0.18 -1e-4 empty-amps 0.18 {}} {
    test trim-reading-$name "reading $volts V at $amps A fails" -body {
        trim::code_for_reading $volts $amps
    } -returnCodes error -match glob -result {* must be a positive number*}
}
foreach {name ratio} {zero 0 negative -1 text one infinite Inf} {
    test trim-ratio-$name "ratio \"$ratio\" fails" -body {
        trim::code_for_ratio $ratio
    } -returnCodes error -match glob -result {resistance ratio must be a positive number*}
}

# Broken tables; each must fail and leave the good table in place
foreach {name pattern} {
    missing_code {*centres must pair codes 0 to 15*}
    repeated_code {*expected code 9, found "8"}
    extra_code {*centres must pair codes 0 to 15*}
    rising {*do not fall strictly from code 5 to 6}
    equal {*do not fall strictly from code 10 to 11}
    text {*centre of code 3 in * must be a positive number, not "1.08x7"}
    no_replica {*does not set replica_nominal_ohm}
    zero_current {*test_current_a in * must be a positive number*}
    syntax {*missing close-brace*}
} {
    test trim-table-$name "table $name fails" -body {
        trim::load_table [table $name]
    } -returnCodes error -match glob -result $pattern
}
test trim-table-kept {a failed load keeps the previous table} -body {
    catch {trim::load_table [table rising]}
    list [trim::code_for_ratio 1.0] [dict get $trim::table 5]
} -result {7 1.0417}
test trim-table-missing {a missing table file fails} -body {
    trim::load_table [table absent]
} -returnCodes error -match glob -result {trim table * does not exist}
test trim-default-missing {no table next to trim.tcl is an error, never a default} -body {
    fresh {
        set trim::table_file [file join [file dirname $trim::table_file] nokit_table.tcl]
        trim::code_for_ratio 1.0
    }
} -returnCodes error -match glob -result {trim table */nokit_table.tcl does not exist}
test trim-test-current {the forced current comes from the table} -body {
    trim::test_current
} -result 100e-6
test trim-first-use {the table is loaded on first use} -body {
    fresh [list set trim::table_file [table good]]\n[list trim::code_for_reading 0.19 100e-6]
} -result 5

# The generated table of the project
test trim-project-table {tcl/trim_table.tcl exists and is valid} -body {
    fresh {
        trim::table
        list [dict size $trim::table] [trim::code_for_ratio [dict get $trim::table 0]] \
            [trim::code_for_ratio [dict get $trim::table 15]]
    }
} -result {16 0 15}

# An open RREP reads the tester's compliance, a shorted one a few mV
foreach {name volts} {open 2.0 short 0.003} {
    test trim-project-$name "the project table refuses a $name RREP" -body {
        fresh [list trim::code_for_reading $volts 100e-6]
    } -returnCodes error -match glob -result "replica reading $volts V at 100e-6 A: *\
        outside the code table's range *"
}

cleanupTests
