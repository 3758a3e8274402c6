package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here {*}$argv

# COUNTS
# The final report resets tcltest's counters, so the hook keeps them for the summary.
set totals {Total 0 Passed 0 Skipped 0 Failed 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}

# Each file's own report is held back for the total, as runAllTests does.
set tcltest::testSingleFile false
set broken {}
foreach path [lsort [glob -nocomplain -directory $here -types f */*.test]] {
    puts [tcltest::outputChannel] [file tail $path]
    incr tcltest::numTestFiles
    if {[catch {uplevel #0 [list source -encoding utf-8 $path]} message]} {
        puts [tcltest::outputChannel] "Test file error in [file tail $path]: $message"
        lappend broken [file tail $path]
    }
}
tcltest::cleanupTests 1

# SUMMARY
# A file that failed to load counts as a failure, and so does a run with no tests.
set passed [dict get $totals Passed]
set failed [expr {[dict get $totals Failed] + [llength $broken]}]
if {[dict get $totals Total] == 0} {
    incr failed
}
puts [tcltest::outputChannel] "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
