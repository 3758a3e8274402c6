# Values of a piecewise-linear signal at sorted times.
proc sample {points times} {
    set values {}
    set k 0
    set last [expr {[llength $points] - 1}]
    foreach t $times {
        while {$k < $last - 1 && [lindex $points $k+1 0] < $t} {
            incr k
        }
        lassign [lindex $points $k] t0 v0
        lassign [lindex $points $k+1] t1 v1
        if {$t >= $t1} {
            lappend values $v1
        } elseif {$t <= $t0 || $t1 == $t0} {
            lappend values $v0
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

# Points of a signal from its switching times and its first level, each edge 5 ns.
proc steps {times stop {start 0.0}} {
    set points [list [list 0.0 $start]]
    set value $start
    foreach t [lsort -real $times] {
        if {$t >= $stop - 5e-9} {
            break
        }
        lappend points [list $t $value]
        set value [expr {1.8 - $value}]
        lappend points [list [expr {$t + 5e-9}] $value]
    }
    lappend points [list $stop $value]
    return $points
}

# SYNTHETIC SEQUENCER
# A record in $::folder of a 1 MHz clock at 1.8 V with 5 ns edges, rising at n + 0.25 us, and
# outputs that move 3 ns after the middle of a rising edge as plf_seq drives them. Each
# wake-up is a list of count, wake rise and wake fall in us (an empty fall keeps wake high to
# the end). Options: pre_extra and preset_extra lengthen the pulses, release_extra delays
# pre, pd and preset, pre_scale multiplies the length of pre, edge sets the clock edge that
# moves the outputs (rise or fall), invert_pre writes pre's complement, drop_column leaves a
# column out and garble spoils one field. pd and ready answer a fall of wake before its
# edge reaches its middle, as the transistors do.
proc record {name wakeups {stop 0} args} {
    set options [dict merge {pre_extra 0 preset_extra 0 release_extra 0 pre_scale 1 edge rise
        invert_pre 0 drop_column {} garble 0} $args]
    if {$stop == 0} {
        set last [lindex $wakeups end]
        set stop [expr {([lindex $last 1] + [lindex $last 0] + 8) * 1e-6}]
    }
    set cycles [expr {int($stop / 1e-6) + 1}]
    set clock {}
    for {set n 0} {$n < $cycles} {incr n} {
        lappend clock [expr {($n + 0.25) * 1e-6}] [expr {($n + 0.75) * 1e-6}]
    }
    # Output edges follow the middle of the chosen clock edge.
    set phase [expr {[dict get $options edge] eq "rise" ? 0.25 : 0.75}]
    set delay [expr {2.5e-9 + 3e-9}]
    set wake {}
    set pre {}
    set preset {}
    set pd {}
    set ready {}
    foreach wakeup $wakeups {
        lassign $wakeup count rise fall
        lappend wake [expr {$rise * 1e-6}]
        set first [expr {int(ceil($rise - $phase + 1e-9))}]
        set load [expr {$first + 2 + [dict get $options release_extra]}]
        set length [expr {int(($count + 1) * [dict get $options pre_scale]) + [dict get $options pre_extra]}]
        set half [expr {($count + 1) / 2 + [dict get $options preset_extra]}]
        set at [list apply {{cycle phase delay} {expr {($cycle + $phase) * 1e-6 + $delay}}}]
        lappend pre [{*}$at $load $phase $delay] [{*}$at [expr {$load + $length}] $phase $delay]
        lappend pd [{*}$at $load $phase $delay]
        if {$half > 0} {
            lappend preset [{*}$at $load $phase $delay] [{*}$at [expr {$load + $half}] $phase $delay]
        }
        lappend ready [{*}$at [expr {$load + $length}] $phase $delay]
        if {$fall ne ""} {
            lappend wake [expr {$fall * 1e-6}]
            lappend pd [expr {$fall * 1e-6 - 1e-9}]
            lappend ready [expr {$fall * 1e-6 - 1e-9}]
        }
    }
    set signals [dict create \
        clock_in [steps $clock $stop] wake_in [steps $wake $stop] \
        pre_out [steps $pre $stop [expr {[dict get $options invert_pre] ? 1.8 : 0.0}]] \
        preset_out [steps $preset $stop] pd_out [steps $pd $stop 1.8] ready_out [steps $ready $stop] \
        supply [list [list 0.0 1.8] [list $stop 1.8]]]
    set times {}
    dict for {signal points} $signals {
        foreach point $points {
            lappend times [lindex $point 0]
        }
    }
    set times [lsort -real -unique $times]
    set names [list time]
    set columns [list $times]
    foreach signal $sequence::columns {
        if {$signal eq [dict get $options drop_column]} {
            continue
        }
        lappend names $signal
        lappend columns [sample [dict get $signals $signal] $times]
    }
    set path [vectors::write [file join $::folder $name] $names $columns]
    if {[dict get $options garble]} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        set lines [split $text \n]
        lset lines 40 [regsub {\S+$} [lindex $lines 40] "1.8o"]
        set channel [open $path w]
        puts -nonewline $channel [join $lines \n]
        close $channel
    }
    return $path
}
