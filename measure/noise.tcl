source [file join [file dirname [file normalize [info script]]] vectors.tcl]

namespace eval noise {}

# INTEGRATION
# Trapezoid on the squared density against linear frequency, with the band edges
# interpolated the same way. Returns the rms in the density's unit times sqrt(Hz).
proc noise::integrate {data low high} {
    set path [dict get $data file]
    set low [vectors::positive $low "the lower band edge"]
    set high [vectors::positive $high "the upper band edge"]
    if {$low >= $high} {
        error "the band must rise, $low Hz to $high Hz"
    }
    set frequency [vectors::column $data 0]
    set density [vectors::signal $data 1]
    if {$low < [lindex $frequency 0] || $high > [lindex $frequency end]} {
        error "$path: band $low to $high Hz is outside the data\
            ([lindex $frequency 0] to [lindex $frequency end] Hz)"
    }
    set power {}
    foreach f $frequency value $density {
        if {$value < 0} {
            error "$path: negative noise density at $f Hz"
        }
        lappend power [expr {$value * $value}]
    }

    # BAND EDGES AND INNER POINTS
    set points [list [list $low [vectors::interpolate $frequency $power $low]]]
    foreach f $frequency p $power {
        if {$f > $low && $f < $high} {
            lappend points [list $f $p]
        }
    }
    lappend points [list $high [vectors::interpolate $frequency $power $high]]

    set sum 0.0
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points $k-1] f0 p0
        lassign [lindex $points $k] f1 p1
        set sum [expr {$sum + 0.5 * ($p0 + $p1) * ($f1 - $f0)}]
    }
    return [expr {sqrt($sum)}]
}

proc noise::dynamic_range_db {signal noise} {
    set signal [vectors::positive $signal "the signal rms"]
    if {$noise <= 0} {
        error "no noise in the band, the dynamic range is undefined"
    }
    return [expr {20 * log10($signal / $noise)}]
}

# COMMAND LINE
proc noise::command {args} {
    if {[llength $args] < 3 || [llength $args] > 4} {
        error "usage: tclsh noise.tcl FILE LOW_HZ HIGH_HZ ?SIGNAL_RMS_A?"
    }
    lassign $args path low high signal
    set data [vectors::read $path 2 2]
    set rms [integrate $data $low $high]
    set lines [list [vectors::figure noise_pa [expr {$rms * 1e12}]]]
    if {$signal ne ""} {
        lappend lines [vectors::figure dr_db [dynamic_range_db $signal $rms]]
    }
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vectors::main [info script] noise::command $::argv
}
