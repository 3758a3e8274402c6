source [file join [file dirname [file normalize [info script]]] vectors.tcl]

namespace eval flow {}

proc flow::lines {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: not a readable file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string map [list \r ""] $text] \n]
}

# WORST SLACK
# One corner's report from flow/timing.tcl. Each kind, max for setup and min for hold, must
# appear once with a number.
proc flow::slacks {path} {
    set found {}
    foreach line [lines $path] {
        if {![regexp {^worst slack (max|min)\M(.*)$} $line -> kind rest]} {
            continue
        }
        if {[dict exists $found $kind]} {
            error "$path: two lines of worst $kind slack"
        }
        set value [string trim $rest]
        if {![regexp $vectors::number $value]} {
            error "$path: unparsed line \"$line\""
        }
        dict set found $kind [scan $value %lf]
    }
    foreach kind {max min} {
        if {![dict exists $found $kind]} {
            error "$path: no worst $kind slack"
        }
    }
    return [dict create setup [dict get $found max] hold [dict get $found min]]
}

# ROUTING DRC
# The detailed router's report holds one entry for each violation, a type line followed by
# its sources and its box. An empty report is a clean route.
proc flow::drc {path} {
    set count 0
    set open 0
    foreach line [lines $path] {
        if {[string trim $line] eq ""} {
            continue
        } elseif {[regexp {^\s*violation type:\s*\S} $line]} {
            if {$open} {
                error "$path: a violation without its box before \"$line\""
            }
            incr count
            set open 1
        } elseif {$open && [regexp {^\s+srcs:} $line]} {
            continue
        } elseif {$open && [regexp {^\s+bbox = \(.*\) on Layer \S+} $line]} {
            set open 0
        } else {
            error "$path: unparsed line \"$line\""
        }
    }
    if {$open} {
        error "$path: the last violation has no box"
    }
    return $count
}

# ANTENNAS
# The detailed route log's last count of violating nets, from the check after the router's
# own repair.
proc flow::antennas {path} {
    set count {}
    foreach line [lines $path] {
        if {[regexp {ANT-0002\]} $line]} {
            if {![regexp {ANT-0002\] Found ([0-9]+) net violations\.$} $line -> count]} {
                error "$path: unparsed line \"$line\""
            }
        }
    }
    if {$count eq ""} {
        error "$path: no antenna check"
    }
    return [scan $count %d]
}

# COMMAND LINE
# The worse of the two corners for each slack, and the routing DRC and antenna counts.
proc flow::command {args} {
    if {[llength $args] != 4} {
        error "usage: tclsh flow.tcl SLOW_TIMING FAST_TIMING ROUTE_DRC ROUTE_LOG"
    }
    lassign $args slow fast drc log
    set first [slacks $slow]
    set second [slacks $fast]
    set violations [expr {[drc $drc] + [antennas $log]}]
    return [list \
        [vectors::figure setup_slack_ns [expr {min([dict get $first setup], [dict get $second setup])}]] \
        [vectors::figure hold_slack_ns [expr {min([dict get $first hold], [dict get $second hold])}]] \
        [vectors::figure violations $violations]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vectors::main [info script] flow::command $::argv
}
