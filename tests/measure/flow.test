package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root measure flow.tcl]

set cases [file join $root tests cases]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_flow_[pid]]
file mkdir $folder

proc write {name text} {
    global folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc case {name} {
    return [file join $::cases $name]
}

# The three figures of a command as name and value.
proc figures {args} {
    lmap line [flow::command {*}$args] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        list $name $value
    }
}

# KNOWN ANSWER
test flow-slacks-1 {both slacks of one corner} -body {
    set slacks [flow::slacks [case flow_timing_slow.txt]]
    list [dict get $slacks setup] [dict get $slacks hold]
} -result {962.2341 0.4087}

test flow-drc-1 {two violations in the router's report} -body {
    flow::drc [case flow_route_drc.rpt]
} -result 2

test flow-drc-2 {an empty report is a clean route} -body {
    flow::drc [write clean.rpt ""]
} -result 0

test flow-antennas-1 {the last antenna check counts} -body {
    flow::antennas [case flow_route.txt]
} -result 1

test flow-command-1 {figures from the reports} -body {
    figures [case flow_timing_slow.txt] [case flow_timing_fast.txt] \
        [case flow_route_drc.rpt] [case flow_route.txt]
} -result {{setup_slack_ns 962.234} {hold_slack_ns 0.1622} {violations 3}}

# WORST OF TWO
# The slow corner has the worse setup slack and the fast one the worse hold slack.
test flow-command-2 {the worse corner, slow given first} -body {
    figures [case flow_timing_slow.txt] [case flow_timing_fast.txt] \
        [write clean.rpt ""] [case flow_route.txt]
} -result {{setup_slack_ns 962.234} {hold_slack_ns 0.1622} {violations 1}}

test flow-command-3 {the worse corner, fast given first} -body {
    figures [case flow_timing_fast.txt] [case flow_timing_slow.txt] \
        [write clean.rpt ""] [case flow_route.txt]
} -result {{setup_slack_ns 962.234} {hold_slack_ns 0.1622} {violations 1}}

test flow-command-4 {a negative slack is kept} -body {
    set channel [open [case flow_timing_fast.txt]]
    set negative [string map {{worst slack min 0.1622} {worst slack min -0.0310}} [read $channel]]
    close $channel
    figures [case flow_timing_slow.txt] [write negative.log $negative] \
        [write clean.rpt ""] [case flow_route.txt]
} -result {{setup_slack_ns 962.234} {hold_slack_ns -0.031} {violations 1}}

# MISSING OR GARBLED REPORTS
test flow-command-5 {a missing timing report fails} -body {
    flow::command [case flow_timing_slow.txt] [file join $folder absent.log] \
        [case flow_route_drc.rpt] [case flow_route.txt]
} -returnCodes error -match glob -result {*absent.log: no such file}

test flow-command-6 {a missing DRC report fails} -body {
    flow::command [case flow_timing_slow.txt] [case flow_timing_fast.txt] \
        [file join $folder absent.rpt] [case flow_route.txt]
} -returnCodes error -match glob -result {*absent.rpt: no such file}

test flow-command-7 {a garbled slack fails} -body {
    flow::command [case flow_timing_slow.txt] [case flow_timing_garbled.txt] \
        [case flow_route_drc.rpt] [case flow_route.txt]
} -returnCodes error -match glob -result {*unparsed line "worst slack min*}

test flow-command-8 {a garbled DRC report fails} -body {
    flow::command [case flow_timing_slow.txt] [case flow_timing_fast.txt] \
        [case flow_route_drc_garbled.rpt] [case flow_route.txt]
} -returnCodes error -match glob -result {*unparsed line*}

test flow-slacks-2 {a report without its hold slack fails} -body {
    flow::slacks [write setup_only.log "worst slack max 12.5\n"]
} -returnCodes error -match glob -result {*no worst min slack}

test flow-slacks-3 {an infinite slack, from a corner with no path, fails} -body {
    flow::slacks [write unconstrained.log "worst slack max INF\nworst slack min INF\n"]
} -returnCodes error -match glob -result {*unparsed line "worst slack max INF"}

test flow-antennas-2 {a route log without an antenna check fails} -body {
    flow::antennas [write no_check.log "\[INFO DRT-0199\]   Number of violations = 0.\n"]
} -returnCodes error -match glob -result {*no antenna check}

test flow-command-9 {a wrong number of arguments fails} -body {
    flow::command [case flow_timing_slow.txt]
} -returnCodes error -match glob -result {usage:*}

file delete -force $folder
cleanupTests
