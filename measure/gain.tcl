source [file join [file dirname [file normalize [info script]]] distortion.tcl]

namespace eval gain {}

# TONE GAIN
# Single bin at the tone over the last whole periods, so DC and harmonics drop out.
proc gain::measure {data column frequency amplitude {periods 1} {points 256}} {
    set amplitude [vectors::positive $amplitude "the input amplitude"]
    set samples [distortion::window $data $column $frequency $periods $points]
    set output [lindex [distortion::bin $samples $periods] 0]
    if {$output == 0} {
        error "[dict get $data file]: no tone at $frequency Hz"
    }
    return [expr {20 * log10($output / $amplitude)}]
}

# COMMAND LINE
proc gain::command {args} {
    if {[llength $args] < 4 || [llength $args] > 5} {
        error "usage: tclsh gain.tcl FILE COLUMN FREQUENCY_HZ INPUT_AMPLITUDE ?PERIODS?"
    }
    set args [lassign $args path column]
    return [list [vectors::figure gain_db [measure [vectors::read $path] $column {*}$args]]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vectors::main [info script] gain::command $::argv
}
