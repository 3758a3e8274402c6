source [file join [file dirname [file normalize [info script]]] vectors.tcl]

namespace eval response {
    variable pi [expr {acos(-1)}]
    variable passband_degrees 10.0 ;# from the DC phase, so |H| there is within 0.8% of DC for Q of 0.5 to 0.85
}

# READING
proc response::read {path} {
    variable pi
    variable passband_degrees
    set data [vectors::read $path 3 3]
    set frequency [vectors::column $data 0]
    set real [vectors::column $data 1]
    set imaginary [vectors::column $data 2]
    if {[lindex $frequency 0] <= 0} {
        error "$path: frequencies must be above zero"
    }

    # MAGNITUDE AND UNWRAPPED PHASE
    set magnitude {}
    set phase {}
    set turns 0
    set previous {}
    foreach f $frequency x $real y $imaginary {
        set size [expr {hypot($x, $y)}]
        if {$size == 0} {
            error "$path: zero response at $f Hz, the phase is undefined"
        }
        lappend magnitude $size
        set angle [expr {atan2($y, $x) * 180 / $pi}]
        if {$previous ne ""} {
            while {$angle + 360 * $turns - $previous > 180} {
                incr turns -1
            }
            while {$angle + 360 * $turns - $previous < -180} {
                incr turns
            }
        }
        set previous [expr {$angle + 360 * $turns}]
        lappend phase $previous
    }

    # PHASE AGAINST DC
    # The DC phase of a real network is 0 or 180 degrees, so the lowest point is
    # rounded to it. Taking the lowest point as it stands would move fc.
    set lowest [lindex $phase 0]
    set reference [expr {180.0 * round($lowest / 180.0)}]
    if {abs($lowest - $reference) > $passband_degrees} {
        error "$path: phase at the lowest frequency is [format %.2f [expr {$lowest - $reference}]]\
            degrees from its DC value, start the sweep lower"
    }
    set relative [lmap angle $phase {expr {$angle - $reference}}]
    return [dict create file $path frequency $frequency magnitude $magnitude phase $relative]
}

# FIGURES
proc response::natural_frequency {response} {
    set frequency [dict get $response frequency]
    set phase [dict get $response phase]
    for {set k 1} {$k < [llength $phase]} {incr k} {
        set p1 [lindex $phase $k]
        if {$p1 <= -90} {
            set p0 [lindex $phase $k-1]
            set u0 [expr {log([lindex $frequency $k-1])}]
            set u1 [expr {log([lindex $frequency $k])}]
            return [expr {exp($u0 + ($u1 - $u0) * (-90 - $p0) / ($p1 - $p0))}]
        }
    }
    error "[dict get $response file]: phase never reaches -90 degrees\
        ([format %.1f [lindex $phase end]] at [lindex $frequency end] Hz)"
}

# Quadratic in log magnitude against log frequency, through the three points nearest.
proc response::magnitude {response f} {
    set frequency [dict get $response frequency]
    set magnitude [dict get $response magnitude]
    if {[catch {vectors::interval $frequency $f} k]} {
        error "[dict get $response file]: $f Hz is outside the sweep\
            ([lindex $frequency 0] to [lindex $frequency end] Hz)"
    }
    set count [llength $frequency]
    set u [expr {log($f)}]
    if {$count == 2} {
        set points {0 1}
    } elseif {$k == 0 || ($k + 2 < $count
            && $u - log([lindex $frequency $k]) > log([lindex $frequency $k+1]) - $u)} {
        set points [list $k [expr {$k + 1}] [expr {$k + 2}]]
    } else {
        set points [list [expr {$k - 1}] $k [expr {$k + 1}]]
    }
    set sum 0.0
    foreach i $points {
        set term [expr {log([lindex $magnitude $i])}]
        set ui [expr {log([lindex $frequency $i])}]
        foreach j $points {
            if {$j != $i} {
                set uj [expr {log([lindex $frequency $j])}]
                set term [expr {$term * ($u - $uj) / ($ui - $uj)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return [expr {exp($sum)}]
}

proc response::q {response} {
    set fc [natural_frequency $response]
    return [expr {[magnitude $response $fc] / [lindex [dict get $response magnitude] 0]}]
}

proc response::dc_gain_db {response} {
    return [expr {20 * log10([lindex [dict get $response magnitude] 0])}]
}

proc response::gain_db {response f} {
    return [expr {20 * log10([magnitude $response $f])}]
}

# COMMAND LINE
proc response::command {args} {
    set usage "usage: tclsh response.tcl FILE PREFIX ?-dc? ?-at FREQUENCY_HZ?"
    if {[llength $args] < 2} {
        error $usage
    }
    lassign $args path prefix
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $prefix]} {
        error "prefix must be a name of letters, digits and underscores, not \"$prefix\""
    }
    set dc 0
    set at {}
    set options [lrange $args 2 end]
    while {[llength $options]} {
        set options [lassign $options option]
        switch -- $option {
            -dc {
                set dc 1
            }
            -at {
                if {![llength $options]} {
                    error $usage
                }
                set options [lassign $options at]
                set at [vectors::positive $at "frequency"]
            }
            default {
                error $usage
            }
        }
    }

    set response [read $path]
    set lines [list \
        [vectors::figure ${prefix}_fc_khz [expr {[natural_frequency $response] / 1e3}]] \
        [vectors::figure ${prefix}_q [q $response]]]
    if {$dc} {
        lappend lines [vectors::figure ${prefix}_dc_gain_db [dc_gain_db $response]]
    }
    if {$at ne ""} {
        lappend lines [vectors::figure ${prefix}_gain_db [gain_db $response $at]]
    }
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vectors::main [info script] response::command $::argv
}
