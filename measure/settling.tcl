source [file join [file dirname [file normalize [info script]]] vectors.tcl]

namespace eval settling {}

# SETTLING INTO THE BAND
# The final level comes from the caller, never from the record's own tail, and a
# record that ends outside the band is refused, because a tail too slow for the
# record would otherwise pass.
proc settling::measure {data column wake final {band 0.02}} {
    set path [dict get $data file]
    set wake [vectors::number $wake "the wake time"]
    set final [vectors::number $final "the final level"]
    set band [vectors::positive $band "the band"]
    if {$final == 0} {
        error "the final level must not be zero, the band is relative to it"
    }
    if {$band >= 0.5} {
        error "the band is a fraction of the final level, $band is too wide"
    }
    set time [vectors::column $data 0]
    set values [vectors::signal $data $column]
    if {$wake < [lindex $time 0] || $wake >= [lindex $time end]} {
        error "$path: wake edge at $wake s is outside the record\
            ([lindex $time 0] to [lindex $time end] s)"
    }

    # END OF RECORD
    set limit [expr {$band * abs($final)}]
    set end_error [expr {([lindex $values end] - $final) / abs($final)}]
    if {abs($end_error) > $band} {
        error "$path: the record ends [format %.2f [expr {100 * $end_error}]]% from the final\
            level, outside the [format %g [expr {100 * $band}]]% band"
    }

    # LAST EXCURSION
    set last -1
    for {set k [expr {[llength $time] - 1}]} {$k >= 0 && [lindex $time $k] >= $wake} {incr k -1} {
        if {abs([lindex $values $k] - $final) > $limit} {
            set last $k
            break
        }
    }
    if {$last < 0} {
        set settle 0.0
    } else {
        set y0 [lindex $values $last]
        set y1 [lindex $values $last+1]
        set edge [expr {$y0 > $final ? $final + $limit : $final - $limit}]
        set t0 [lindex $time $last]
        set t1 [lindex $time $last+1]
        set settle [expr {$t0 + ($t1 - $t0) * ($edge - $y0) / ($y1 - $y0) - $wake}]
    }
    return [dict create settle $settle end_error $end_error]
}

# COMMAND LINE
proc settling::command {args} {
    if {[llength $args] < 4 || [llength $args] > 5} {
        error "usage: tclsh settling.tcl FILE COLUMN WAKE_S FINAL ?BAND_FRACTION?"
    }
    set args [lassign $args path column]
    set result [measure [vectors::read $path] $column {*}$args]
    return [list \
        [vectors::figure settle_us [expr {[dict get $result settle] * 1e6}]] \
        [vectors::figure end_error_pct [expr {[dict get $result end_error] * 100}]]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vectors::main [info script] settling::command $::argv
}
