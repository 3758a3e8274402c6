source [file join [file dirname [file normalize [info script]]] vectors.tcl]
source [file join [file dirname [file normalize [info script]]] extremes.tcl]

namespace eval sequence {
    # Columns of a record, as the decks name them to wrdata
    variable columns {clock_in wake_in pre_out preset_out pd_out ready_out supply}
}

# CROSSINGS
# Times at which a signal crosses level, each with its direction (1 rising, -1 falling),
# interpolated between samples.
proc sequence::crossings {time values level} {
    set result {}
    set previous [lindex $values 0]
    for {set k 1} {$k < [llength $values]} {incr k} {
        set value [lindex $values $k]
        if {($previous < $level) != ($value < $level)} {
            set t0 [lindex $time $k-1]
            set t1 [lindex $time $k]
            set t [expr {$t0 + ($t1 - $t0) * ($level - $previous) / double($value - $previous)}]
            lappend result [list $t [expr {$value >= $level ? 1 : -1}]]
        }
        set previous $value
    }
    return $result
}

# Times of the crossings in one direction.
proc sequence::times {crossings direction} {
    set result {}
    foreach crossing $crossings {
        if {[lindex $crossing 1] == $direction} {
            lappend result [lindex $crossing 0]
        }
    }
    return $result
}

proc sequence::rises {crossings} {
    return [times $crossings 1]
}

# Crossings strictly inside a window.
proc sequence::within {crossings start stop} {
    set result {}
    foreach crossing $crossings {
        if {[lindex $crossing 0] > $start && [lindex $crossing 0] < $stop} {
            lappend result $crossing
        }
    }
    return $result
}

# CLOCK CYCLES
# The index of a time is the number of rising clock edges at or before it, so an output
# that a rising edge moves takes that edge's index. It must move within half a period of
# the edge, as the sequencer's outputs follow the rising edge alone.
proc sequence::cycle {edges period time what} {
    set index 0
    foreach edge $edges {
        if {$edge > $time} {
            break
        }
        incr index
    }
    if {$index == 0} {
        error "$what at [format %.4f [expr {$time * 1e6}]] us comes before the first clock edge"
    }
    set delay [expr {$time - [lindex $edges $index-1]}]
    if {$delay > $period / 2} {
        error "$what at [format %.4f [expr {$time * 1e6}]] us comes\
            [format %.2f [expr {$delay / $period}]] periods after a rising clock edge, not within half a period"
    }
    return $index
}

# One pulse of a signal inside a window: its rise and its fall, or nothing when it stays low.
proc sequence::pulse {crossings start stop what} {
    set inside [within $crossings $start $stop]
    if {![llength $inside]} {
        return {}
    }
    if {[llength $inside] != 2 || [lindex $inside 0 1] != 1 || [lindex $inside 1 1] != -1} {
        set rises [llength [rises $inside]]
        error "$what rose $rises and fell [expr {[llength $inside] - $rises}] times, one pulse expected"
    }
    return [list [lindex $inside 0 0] [lindex $inside 1 0]]
}

# WAKE-UPS
# One wake-up for each count, in the order of the record's rising wake edges. Each runs from
# its wake edge to the next one or to the end of the record. Returns a list with one dict for
# each count: the cycles measured and expected of the release (wake to pre), pre and preset,
# the offsets in cycles of preset's start from pre's, of pd's fall from pre's rise and of
# ready's rise from pre's fall, which are zero, and the times of pd's fall and ready's rise.
proc sequence::analyse {data counts} {
    variable columns
    set path [dict get $data file]
    if {![llength $counts]} {
        error "no count given"
    }
    foreach count $counts {
        vectors::whole $count "a count" 0
        if {$count > 255} {
            error "count $count does not fit the sequencer's 8 bits"
        }
    }
    set time [vectors::column $data 0]
    set signals {}
    foreach name $columns {
        dict set signals $name [vectors::signal $data $name]
    }
    set supply [lindex [dict get $signals supply] 0]
    if {$supply <= 0} {
        error "$path: supply at $supply V"
    }
    set level [expr {$supply / 2}]
    foreach name [lrange $columns 0 end-1] {
        dict set crossings $name [crossings $time [dict get $signals $name] $level]
    }

    # CLOCK
    set edges [rises [dict get $crossings clock_in]]
    if {[llength $edges] < 3} {
        error "$path: [llength $edges] rising clock edges, the clock does not run"
    }
    set spacings {}
    for {set k 1} {$k < [llength $edges]} {incr k} {
        lappend spacings [expr {[lindex $edges $k] - [lindex $edges $k-1]}]
    }
    set period [lindex [lsort -real $spacings] [expr {[llength $spacings] / 2}]]
    foreach spacing $spacings edge [lrange $edges 1 end] {
        if {abs($spacing - $period) > 0.01 * $period} {
            error "$path: clock edge at [format %.4f [expr {$edge * 1e6}]] us comes\
                [format %.4f [expr {$spacing * 1e6}]] us after the one before, the period is\
                [format %.4f [expr {$period * 1e6}]] us"
        }
    }

    # WAKE EDGES
    set wakes [rises [dict get $crossings wake_in]]
    if {[llength $wakes] != [llength $counts]} {
        error "$path: [llength $wakes] wake-ups for [llength $counts] counts ([join $counts {, }])"
    }
    set falls [times [dict get $crossings wake_in] -1]

    set results {}
    foreach count $counts start $wakes stop [concat [lrange $wakes 1 end] [lindex $time end]] {
        set what "wake-up at [format %.3f [expr {$start * 1e6}]] us, count $count"
        # The outputs are judged while wake is high. Its fall powers down without a clock
        # edge, and the sequencer may respond before wake's 5 ns edge reaches its middle, so
        # the window ends 10 ns before that.
        foreach fall $falls {
            if {$fall > $start && $fall < $stop} {
                set stop [expr {$fall - 10e-9}]
                break
            }
        }
        set pre [pulse [dict get $crossings pre_out] $start $stop "$what: pre"]
        if {![llength $pre]} {
            error "$what: pre did not rise"
        }
        set preset [pulse [dict get $crossings preset_out] $start $stop "$what: preset"]
        set pd [within [dict get $crossings pd_out] $start $stop]
        set ready [within [dict get $crossings ready_out] $start $stop]
        if {[llength $pd] != 1 || [lindex $pd 0 1] != -1} {
            error "$what: pd crossed [llength $pd] times, one fall expected"
        }
        if {[llength $ready] != 1 || [lindex $ready 0 1] != 1} {
            error "$what: ready crossed [llength $ready] times, one rise expected"
        }

        # A wake edge may come at any time, so its delay from the clock is not checked.
        set wake_index 0
        foreach edge $edges {
            if {$edge > $start} {
                break
            }
            incr wake_index
        }
        set pre_rise [cycle $edges $period [lindex $pre 0] "$what: the rise of pre"]
        set pre_fall [cycle $edges $period [lindex $pre 1] "$what: the fall of pre"]
        set pd_fall [cycle $edges $period [lindex $pd 0 0] "$what: the fall of pd"]
        set ready_rise [cycle $edges $period [lindex $ready 0 0] "$what: the rise of ready"]
        if {[llength $preset]} {
            set preset_rise [cycle $edges $period [lindex $preset 0] "$what: the rise of preset"]
            set preset_fall [cycle $edges $period [lindex $preset 1] "$what: the fall of preset"]
        } else {
            set preset_rise $pre_rise
            set preset_fall $pre_rise
        }
        lappend results [dict create count $count \
            release [expr {$pre_rise - $wake_index}] release_expected 3 \
            pre [expr {$pre_fall - $pre_rise}] pre_expected [expr {$count + 1}] \
            preset [expr {$preset_fall - $preset_rise}] preset_expected [expr {($count + 1) / 2}] \
            preset_start [expr {$preset_rise - $pre_rise}] \
            pd_offset [expr {$pd_fall - $pre_rise}] \
            ready_offset [expr {$ready_rise - $pre_fall}] \
            pd_fall_time [lindex $pd 0 0] ready_rise_time [lindex $ready 0 0]]
    }
    return $results
}

# The largest difference in cycles of one wake-up, against count + 1 for pre, half of that
# rounded down for preset, 3 for the release (two synchroniser edges, then the load), and
# zero for the offsets.
proc sequence::difference {result} {
    set worst 0
    foreach name {release pre preset} {
        set worst [expr {max($worst, abs([dict get $result $name] - [dict get $result ${name}_expected]))}]
    }
    foreach name {preset_start pd_offset ready_offset} {
        set worst [expr {max($worst, abs([dict get $result $name]))}]
    }
    return $worst
}

# Text and figures of each wake-up, then the worst difference over all of them.
proc sequence::report {results} {
    set lines {}
    set pairs {}
    foreach result $results {
        set count [dict get $result count]
        lappend lines [format "count %d: pre %d cycles against %d, preset %d against %d, release %d against %d" \
            $count [dict get $result pre] [dict get $result pre_expected] \
            [dict get $result preset] [dict get $result preset_expected] \
            [dict get $result release] [dict get $result release_expected]]
        foreach name {pre preset release} {
            lappend lines [vectors::figure ${name}_cycles_count$count [dict get $result $name]]
        }
        lappend pairs "count $count" [difference $result]
    }
    lassign [extremes::highest $pairs] worst_at worst
    lappend lines [vectors::figure cycle_error $worst] "cycle_error at $worst_at"
    return $lines
}

# CHECK OF A CLOCKED BENCH
# A bench with one wake-up prints the lengths of pre and preset, and fails with no figure
# when any cycle count is off, so that a race in simulation never passes as a result.
# The wake-up's result goes into the caller's variable named by keep, when given.
proc sequence::check {path count {keep {}}} {
    set result [lindex [analyse [vectors::read $path] [list $count]] 0]
    if {$keep ne ""} {
        upvar 1 $keep kept
        set kept $result
    }
    if {[difference $result] != 0} {
        return -code error [format "%s: the sequencer miscounted in simulation (count %d): pre %d cycles\
            against %d, preset %d against %d, release %d against %d, offsets of preset, pd and ready %d, %d, %d" \
            $path $count [dict get $result pre] [dict get $result pre_expected] \
            [dict get $result preset] [dict get $result preset_expected] \
            [dict get $result release] [dict get $result release_expected] \
            [dict get $result preset_start] [dict get $result pd_offset] [dict get $result ready_offset]]
    }
    return [list \
        [vectors::figure pre_cycles [dict get $result pre]] \
        [vectors::figure preset_cycles [dict get $result preset]]]
}

# OUTPUT BEFORE READY
# The sample of a signal farthest from zero from start to stop, as value and time.
proc sequence::peak {data name start stop} {
    set best {}
    foreach t [vectors::column $data 0] value [vectors::signal $data $name] {
        if {$t >= $start && $t <= $stop && ($best eq "" || abs($value) > abs([lindex $best 0]))} {
            set best [list $value $t]
        }
    }
    if {$best eq ""} {
        error "[dict get $data file]: no sample of $name from $start to $stop s"
    }
    return $best
}

# The integral of a signal from start to stop, by the trapezoid rule between samples, with
# the ends interpolated.
proc sequence::charge {data name start stop} {
    set time [vectors::column $data 0]
    set values [vectors::signal $data $name]
    if {$start < [lindex $time 0] || $stop > [lindex $time end] || $stop <= $start} {
        error "[dict get $data file]: $start to $stop s is not inside the record\
            ([lindex $time 0] to [lindex $time end] s)"
    }
    set total 0.0
    set previous_time $start
    set previous [vectors::interpolate $time $values $start]
    foreach t $time value $values {
        if {$t <= $start} {
            continue
        }
        if {$t >= $stop} {
            break
        }
        set total [expr {$total + ($t - $previous_time) * ($value + $previous) / 2}]
        set previous_time $t
        set previous $value
    }
    set last [vectors::interpolate $time $values $stop]
    return [expr {$total + ($stop - $previous_time) * ($last + $previous) / 2}]
}

# COMMAND LINE
proc sequence::command {args} {
    if {[llength $args] < 2} {
        error "usage: tclsh sequence.tcl FILE COUNT ?COUNT ...?"
    }
    return [report [analyse [vectors::read [lindex $args 0]] [lrange $args 1 end]]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vectors::main [info script] sequence::command $::argv
}
