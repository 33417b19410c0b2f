# Runs every tests/*.test file; exits non-zero on any failure, error or skip

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# runAllTests clears its counts in cleanupTests, so they are taken on entry
trace add execution tcltest::cleanupTests enter [list apply {args {
    set ::counts [array get ::tcltest::numTests]
}}]

set errors [runAllTests]
array set total {Total 0 Passed 0 Skipped 0 Failed 0}
if {[info exists counts]} {
    array set total $counts
}

# A file that dies counts as one failure, a skipped test as another
set failed [expr {$total(Failed) + $total(Skipped) + ($errors && !$total(Failed))}]
if {$total(Total) == 0} {
    puts "no test ran"
}
puts "$total(Passed) passed, $failed failed"
exit [expr {$failed > 0 || $total(Passed) == 0}]
