package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root benches clock.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bench_clock_[pid]]
file mkdir $folder

proc write {name text} {
    global folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# COUNT AND WAKE EDGE
test wake-timing-1 {count and wake edge in microseconds} -body {
    lassign [clock_source::timing [write timing.sp "title\n.param count = 64\n.param wake_at = 5u\n"]] count wake
    list $count [format %.3g $wake]
} -result {64 5e-06}

test wake-timing-2 {a deck without a count fails} -body {
    clock_source::timing [write nocount.sp "title\n.param wake_at = 5u\n"]
} -returnCodes error -match glob -result {*expected one .param count line}

test wake-timing-3 {a wake edge that is an expression fails} -body {
    clock_source::timing [write expression.sp "title\n.param count = 32\n.param wake_at = {2*start}\n"]
} -returnCodes error -match glob -result {*is not a plain number}

# CLOCK
test wake-clock-1 {inner points up to the last active cycle, then held low} -body {
    set text [clock_source::text 2 5e-6]
    list [regexp -all {\.2525u} $text] [regexp -all {\.2550u} $text] [lrange [split $text \n] end-1 end]
} -result {19 19 {{+ 19u 0} {+ )}}}

test wake-clock-2 {no repeat after the last point} -body {
    list [regexp {r=} [clock_source::text 0 1e-6]] [lindex [split [clock_source::text 0 1e-6] \n] 0]
} -result {0 {* CLOCK, written by benches/clock.tcl for 13 cycles, then held low}}

test wake-clock-3 {every edge carries a point each tenth of vdd, 0.5 ns apart} -body {
    set fine [clock_source::fine]
    list [llength $fine] [lrange $fine 0 3] [lrange $fine 16 21] [lrange $fine end-1 end]
} -result {42 {0.2505 0.1 0.2510 0.2} {0.2545 0.9 0.2550 1.0 0.7500 1.0} {0.7550 0.0}}

# Inner points of a hand-written clock, as {time level} pairs in us and fractions of vdd
proc inner_points {name} {
    global root
    set text [string map {"\n+" " "} [clock_source::read [file join $root benches $name]]]
    regexp {pwl\((.*)\)\s*r=0} $text -> body
    set points {}
    foreach {time level} [regexp -all -inline {\S+} $body] {
        regexp {^([0-9.]+)u?$} $time -> time
        set level [string map {"*vdd" "" "vdd" 1} [string trim $level "{}"]]
        if {$time ni {0 0.25 1}} {
            lappend points [format %.4f $time] [format %.1f $level]
        }
    }
    return $points
}

# The short records' clock in benches/clock.sp has the same inner points.
test wake-clock-4 {benches/clock.sp carries the points of clock.tcl} -body {
    set expected [lmap value [clock_source::fine] {format %.4f $value}]
    set expected [lmap {time level} $expected {list $time [format %.1f $level]}]
    expr {[inner_points clock.sp] eq [concat {*}$expected]}
} -result 1

# The sequencer decks' clock rises through the same points and falls through every fifth.
test sequencer-clock-1 {benches/sequencer_clock.sp} -body {
    set expected [lmap value [lrange [clock_source::fine] 0 21] {format %.4f $value}]
    set expected [lmap {time level} $expected {list $time [format %.1f $level]}]
    set fall {0.7510 0.8 0.7520 0.6 0.7530 0.4 0.7540 0.2 0.7550 0.0}
    expr {[inner_points sequencer_clock.sp] eq [concat {*}$expected $fall]}
} -result 1

file delete -force $folder
cleanupTests
