source [file join [file dirname [file normalize [info script]]] vectors.tcl]

namespace eval distortion {
    variable pi [expr {acos(-1)}]
    variable coarsest 0.01 ;# largest time step in the window, in periods
    variable top_harmonic 10
}

# WINDOW
# The last whole periods of the record, resampled uniformly. Steps coarser than a
# hundredth of a period are refused, because linear interpolation across them
# makes up to 0.05% of false harmonics.
proc distortion::window {data column frequency periods {points 256}} {
    variable coarsest
    set path [dict get $data file]
    set frequency [vectors::positive $frequency "the fundamental frequency"]
    set periods [vectors::whole $periods "the number of periods"]
    set points [vectors::whole $points "the number of points a period" 32]
    set time [vectors::column $data 0]
    set values [vectors::signal $data $column]

    set period [expr {1.0 / $frequency}]
    set stop [lindex $time end]
    set start [expr {$stop - $periods * $period}]
    set first [lindex $time 0]
    set held [expr {($stop - $first) / $period}]
    if {$start < $first - 1e-9 * $period} {
        error "$path: the record holds [format %.3f $held] periods of $frequency Hz, $periods asked"
    }
    if {$start < $first} {
        set start $first
    }

    set step 0.0
    set k [vectors::interval $time $start]
    for {} {$k < [llength $time] - 1} {incr k} {
        set step [expr {max($step, [lindex $time $k+1] - [lindex $time $k])}]
    }
    if {$step > $coarsest * $period} {
        error "$path: time step of [format %.3g $step] s in the window, at most\
            [format %.3g [expr {$coarsest * $period}]] s (a hundredth of a period) is needed"
    }
    return [vectors::resample $time $values $start $stop [expr {$periods * $points}]]
}

# SPECTRUM
# Peak amplitude and phase in degrees of the tone that makes `cycles` turns in the samples.
proc distortion::bin {samples cycles} {
    variable pi
    set count [llength $samples]
    if {$cycles < 1 || 2 * $cycles >= $count} {
        error "bin $cycles is outside 1 to [expr {($count - 1) / 2}] for $count samples"
    }
    set real 0.0
    set imaginary 0.0
    set n 0
    foreach sample $samples {
        set angle [expr {2 * $pi * (($cycles * $n) % $count) / $count}]
        set real [expr {$real + $sample * cos($angle)}]
        set imaginary [expr {$imaginary - $sample * sin($angle)}]
        incr n
    }
    set real [expr {2 * $real / $count}]
    set imaginary [expr {2 * $imaginary / $count}]
    return [list [expr {hypot($real, $imaginary)}] [expr {atan2($imaginary, $real) * 180 / $pi}]]
}

proc distortion::mean {samples} {
    return [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
}

# THD
proc distortion::analyse {data column frequency periods {points 256}} {
    variable top_harmonic
    set samples [window $data $column $frequency $periods $points]
    set fundamental [lindex [bin $samples $periods] 0]
    if {$fundamental == 0} {
        error "[dict get $data file]: no fundamental at $frequency Hz"
    }
    set harmonics {}
    set power 0.0
    for {set order 2} {$order <= $top_harmonic} {incr order} {
        set amplitude [lindex [bin $samples [expr {$order * $periods}]] 0]
        lappend harmonics $amplitude
        set power [expr {$power + $amplitude * $amplitude}]
    }
    return [dict create \
        thd_pct [expr {100 * sqrt($power) / $fundamental}] \
        fundamental $fundamental \
        dc [mean $samples] \
        harmonics $harmonics]
}

# COMMAND LINE
proc distortion::command {args} {
    if {[llength $args] < 4 || [llength $args] > 5} {
        error "usage: tclsh distortion.tcl FILE COLUMN FUNDAMENTAL_HZ PERIODS ?POINTS_A_PERIOD?"
    }
    set args [lassign $args path column]
    set result [analyse [vectors::read $path] $column {*}$args]
    return [list \
        [vectors::figure thd_pct [dict get $result thd_pct]] \
        [vectors::figure fundamental_na [expr {[dict get $result fundamental] * 1e9}]] \
        [vectors::figure dc_na [expr {[dict get $result dc] * 1e9}]]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vectors::main [info script] distortion::command $::argv
}
