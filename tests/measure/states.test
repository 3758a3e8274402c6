package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root measure states.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_states_[pid]]
file mkdir $folder

proc write {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# RECORDS
# Two exponential approaches to settled levels, and one that ends in a square wave.
proc record {name level {swing 0}} {
    set time {}
    set values {}
    for {set t 0.0} {$t <= 1e-3 + 1e-12} {set t [expr {$t + 1e-6}]} {
        lappend time $t
        set square [expr {int($t / 50e-6) % 2 ? $swing : -$swing}]
        lappend values [expr {$level * (1 - 10 * exp(-$t / 5e-6)) + $square}]
    }
    vectors::write [file join $::folder $name.txt] {time i_c1} [list $time $values]
    return [vectors::read [file join $::folder $name.txt]]
}

set low [record low 400e-9]
set high [record high 404e-9]
set cycle [record cycle 400e-9 100e-9]
write op.txt "i_c1 = 4e-7\nc1 = 0.6\n"

# KNOWN ANSWER
test states-tail-1 {mean and spread of a settled tail} -body {
    set tail [states::tail $low i_c1 100e-6]
    list [format %.4g [dict get $tail mean]] [expr {[dict get $tail spread] < 1e-12}]
} -result {4e-07 1}

test states-compare-1 {one start 1% above the operating point} -body {
    set result [states::compare $low $high i_c1 400e-9 100e-6]
    lmap key {difference first second} {format %.3f [dict get $result $key]}
} -result {1.000 0.000 1.000}

# BOTH ORDERS
test states-compare-2 {the difference does not depend on the order} -body {
    set result [states::compare $high $low i_c1 400e-9 100e-6]
    lmap key {difference first second} {format %.3f [dict get $result $key]}
} -result {1.000 1.000 0.000}

test states-compare-3 {the larger spread is taken, given first or second} -body {
    list [format %.1f [dict get [states::compare $cycle $low i_c1 400e-9 100e-6] spread]] \
        [format %.1f [dict get [states::compare $low $cycle i_c1 400e-9 100e-6] spread]]
} -result {50.0 50.0}

# COMMAND LINE
test states-command-1 {figures from files} -body {
    lmap line [states::command $folder low high op i_c1 100e-6] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        format "%s %.3f" $name $value
    }
} -result {{i_c1_diff_pct 1.000} {i_c1_low_pct 0.000} {i_c1_high_pct 1.000} {i_c1_spread_pct 0.000}}

# MISSING OR GARBLED INPUT
test states-command-2 {a column without an operating point fails} -body {
    write op_short.txt "c1 = 0.6\n"
    states::command $folder low high op_short i_c1 100e-6
} -returnCodes error -match glob -result {*no operating point for i_c1}

test states-command-3 {a garbled operating point fails} -body {
    write op_garbled.txt "i_c1 4e-7\n"
    states::command $folder low high op_garbled i_c1 100e-6
} -returnCodes error -match glob -result {*expected NAME = VALUE*}

test states-command-4 {a missing record fails} -body {
    states::command $folder low absent op i_c1 100e-6
} -returnCodes error -match glob -result {*absent.txt: no such file}

test states-tail-2 {a window longer than the record fails} -body {
    states::tail $low i_c1 2e-3
} -returnCodes error -match glob -result {*shorter than the 0.002 s window}

test states-compare-4 {a zero operating point fails} -body {
    states::compare $low $high i_c1 0 100e-6
} -returnCodes error -match glob -result {*must not be zero*}

file delete -force $folder
cleanupTests
