package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# runAllTests exits 0 whatever fails, so the totals are kept from the
# cleanup hook and the exit status is set here.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Passed) $numTests(Failed) $numTests(Skipped) $numTests(Total)]
}

set failed [runAllTests]
lassign $::totals passed failures skipped total
if {$total == 0} {
    puts "no test was run"
    exit 1
}
if {$skipped > 0} {
    puts "$skipped tests were skipped; a skipped test is a failure here"
    set failed 1
}
puts "$passed passed, $failures failed"
exit [expr {$failed || $failures > 0}]
