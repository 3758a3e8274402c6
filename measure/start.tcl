source [file join [file dirname [file normalize [info script]]] settling.tcl]
source [file join [file dirname [file normalize [info script]]] extremes.tcl]

namespace eval start {}

# FINAL VALUES
# Lines of "name = value", as ngspice prints an operating point. A name given twice or a
# value that is not a number is refused, so a garbled file never yields a final level.
proc start::finals {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set finals [dict create]
    set row 0
    foreach line [split [string map [list \r ""] $text] \n] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path line $row: expected NAME = VALUE, got \"[string trim $line]\""
        }
        if {[dict exists $finals $name]} {
            error "$path line $row: $name is given twice"
        }
        dict set finals $name [vectors::number $value "the final value of $name"]
    }
    if {![dict size $finals]} {
        error "$path: no final values"
    }
    return $finals
}

# START OF EVERY LINE
# Each column of the record is held to its own final value. Returns name and time pairs,
# the time from the wake edge until the line stays within the band. An excursion shorter
# than hold, such as the coupling of a control edge into a line for some nanoseconds, is
# not counted. A line whose record ends outside the band, or that has no final value,
# fails the whole setting. With until, the record ends at the last sample before it.
proc start::lines {data finals wake {band 0.01} {hold 0.2e-6} {until ""}} {
    set path [dict get $data file]
    set wake [vectors::number $wake "the wake time"]
    set band [vectors::positive $band "the band"]
    set hold [vectors::number $hold "the hold time"]
    set time [vectors::column $data 0]
    set last [expr {[llength $time] - 1}]
    if {$until ne ""} {
        set until [vectors::number $until "the end time"]
        while {$last > 0 && [lindex $time $last] > $until} {
            incr last -1
        }
        set time [lrange $time 0 $last]
    }
    if {$wake < [lindex $time 0] || $wake >= [lindex $time end]} {
        error "$path: wake edge at $wake s is outside the record\
            ([lindex $time 0] to [lindex $time end] s)"
    }
    set pairs {}
    foreach name [lrange [dict get $data names] 1 end] {
        if {![dict exists $finals $name]} {
            error "$path: no final value for $name"
        }
        set final [dict get $finals $name]
        if {$final == 0} {
            error "$name: the final value is zero, the band is relative to it"
        }
        set limit [expr {$band * abs($final)}]
        set values [lrange [vectors::signal $data $name] 0 $last]
        set end_error [expr {([lindex $values end] - $final) / abs($final)}]
        if {abs($end_error) > $band} {
            error "$name: $path: the record ends [format %.2f [expr {100 * $end_error}]]% from\
                the final value, outside the [format %g [expr {100 * $band}]]% band"
        }
        # Stretches outside the band from the wake edge on. Each ends where the line crosses
        # back into the band, found between the last sample outside and the first inside.
        # The stretch that holds at the wake edge is the start itself and always counts.
        set settle 0.0
        set outside {}
        set first {}
        for {set k 0} {$k < [llength $time]} {incr k} {
            set t [lindex $time $k]
            if {$t < $wake} {
                continue
            }
            if {$first eq ""} {
                set first $t
            }
            set value [lindex $values $k]
            if {abs($value - $final) > $limit} {
                if {$outside eq ""} {
                    set outside $t
                }
                continue
            }
            if {$outside eq ""} {
                continue
            }
            set y0 [lindex $values $k-1]
            set t0 [lindex $time $k-1]
            set edge [expr {$y0 > $final ? $final + $limit : $final - $limit}]
            set back [expr {$t0 + ($t - $t0) * ($edge - $y0) / ($value - $y0)}]
            if {$back - $outside > $hold || $outside == $first} {
                set settle [expr {$back - $wake}]
            }
            set outside {}
        }
        lappend pairs $name $settle
    }
    return $pairs
}

# COMMAND LINE
# FOLDER holds SETTING.txt (time and one column a line) and SETTING_final.txt for each
# setting named. A setting given as SETTING@END_S is read up to that time. Prints each
# setting's time, the worst of them, and the slowest lines.
proc start::command {args} {
    if {[llength $args] < 3} {
        error "usage: tclsh start.tcl FOLDER WAKE_S SETTING?@END_S? ?SETTING?@END_S? ...?"
    }
    set settings [lassign $args folder wake]
    set lines {}
    set times {}
    foreach item $settings {
        set until [lassign [split $item @] setting]
        if {[llength $until] > 1} {
            error "$item: expected SETTING or SETTING@END_S"
        }
        set data [vectors::read [file join $folder $setting.txt]]
        set finals [finals [file join $folder ${setting}_final.txt]]
        if {[catch {lines $data $finals $wake 0.01 0.2e-6 [lindex $until 0]} pairs]} {
            error "$setting: $pairs"
        }
        lassign [extremes::highest $pairs] name time
        lappend lines [vectors::figure ${setting}_us [expr {$time * 1e6}]]
        lappend lines "slowest line of $setting: $name"
        foreach {line each} $pairs {
            lappend lines [format "  %-12s %8.2f us" $line [expr {$each * 1e6}]]
        }
        lappend times $setting $time
    }
    lassign [extremes::highest $times] setting time
    lappend lines [vectors::figure start_us [expr {$time * 1e6}]] "start_us from $setting"
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vectors::main [info script] start::command $::argv
}
