source [file join [file dirname [file normalize [info script]]] start.tcl]

namespace eval states {}

# TAIL OF A RECORD
# Mean and spread (highest less lowest) of one column over the last window seconds. A
# spread that stays large shows a state that keeps moving, such as a limit cycle.
proc states::tail {data column window} {
    set window [vectors::positive $window "the window"]
    set time [vectors::column $data 0]
    set values [vectors::signal $data $column]
    set start [expr {[lindex $time end] - $window}]
    if {$start < [lindex $time 0]} {
        error "[dict get $data file]: the record is shorter than the $window s window"
    }
    set sum 0.0
    set span 0.0
    set low {}
    set high {}
    for {set k 1} {$k < [llength $time]} {incr k} {
        set t1 [lindex $time $k]
        if {$t1 <= $start} {
            continue
        }
        set t0 [expr {max([lindex $time $k-1], $start)}]
        set y1 [lindex $values $k]
        set y0 [expr {[lindex $time $k-1] < $start
            ? [vectors::interpolate $time $values $start] : [lindex $values $k-1]}]
        set sum [expr {$sum + 0.5 * ($y0 + $y1) * ($t1 - $t0)}]
        set span [expr {$span + $t1 - $t0}]
        foreach y [list $y0 $y1] {
            if {$low eq "" || $y < $low} {
                set low $y
            }
            if {$high eq "" || $y > $high} {
                set high $y
            }
        }
    }
    return [dict create mean [expr {$sum / $span}] spread [expr {$high - $low}]]
}

# TWO STARTS
# Settled values of one column from two starts, against the operating point. Returns the
# difference of the two means and each one's distance from the operating point, all as
# percentages of the operating point, and the larger spread as a percentage too.
proc states::compare {first second column final window} {
    set final [vectors::number $final "the operating point"]
    if {$final == 0} {
        error "the operating point must not be zero, the figures are relative to it"
    }
    set one [tail $first $column $window]
    set two [tail $second $column $window]
    set scale [expr {100.0 / abs($final)}]
    return [dict create \
        difference [expr {abs([dict get $one mean] - [dict get $two mean]) * $scale}] \
        first [expr {([dict get $one mean] - $final) * $scale}] \
        second [expr {([dict get $two mean] - $final) * $scale}] \
        spread [expr {max([dict get $one spread], [dict get $two spread]) * $scale}]]
}

# COMMAND LINE
# FOLDER holds FIRST.txt and SECOND.txt, records that share COLUMN, and OP.txt with the
# operating point as NAME = VALUE lines.
proc states::command {args} {
    if {[llength $args] != 6} {
        error "usage: tclsh states.tcl FOLDER FIRST SECOND OP COLUMN WINDOW_S"
    }
    lassign $args folder first second op column window
    set finals [start::finals [file join $folder $op.txt]]
    if {![dict exists $finals $column]} {
        error "[file join $folder $op.txt]: no operating point for $column"
    }
    set result [compare [vectors::read [file join $folder $first.txt]] \
        [vectors::read [file join $folder $second.txt]] $column [dict get $finals $column] $window]
    return [list \
        [vectors::figure ${column}_diff_pct [dict get $result difference]] \
        [vectors::figure ${column}_${first}_pct [dict get $result first]] \
        [vectors::figure ${column}_${second}_pct [dict get $result second]] \
        [vectors::figure ${column}_spread_pct [dict get $result spread]]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vectors::main [info script] states::command $::argv
}
