namespace eval clock_source {}

proc clock_source::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# EDGE POINTS
# Times in us into the period and levels as fractions of vdd. Each 5 ns edge carries a point
# every tenth of vdd, 0.5 ns apart, so that no time step inside an edge is longer than
# 0.27 ns, whichever part of the edge the clock buffer and the flip-flops switch in.
proc clock_source::fine {} {
    set points {}
    foreach {start from to} {0.25 0 1 0.75 1 0} {
        for {set step 1} {$step <= 10} {incr step} {
            lappend points [format %.4f [expr {$start + $step * 0.0005}]] \
                [expr {($from * (10 - $step) + $to * $step) / 10.0}]
        }
        if {$start == 0.25} {
            lappend points 0.7500 1.0
        }
    }
    return $points
}

# CLOCK OF A CLOCKED DECK
# The clock of benches/clock.sp for the cycles in which the sequencer acts, from the start to
# eight cycles past the end of the precharge, then held low. By then every flip-flop holds
# its state with D equal to Q and the outputs are static, so the filter sees the same pins
# as with a running clock, whose edges cost the long records most of their time: at ff,
# -40 C and 1.98 V the function bench passed its 12 minutes with plain edges there.
proc clock_source::text {count wake_at} {
    set active [expr {int(ceil($wake_at / 1e-6 - 1e-6)) + $count + 12}]
    set points [list "0 0"]
    for {set cycle 0} {$cycle < $active} {incr cycle} {
        lappend points [format "%gu 0" [expr {$cycle + 0.25}]]
        foreach {time level} [fine] {
            lappend points [format "%.4fu {%g*vdd}" [expr {$cycle + $time}] $level]
        }
    }
    lappend points [format "%gu 0" $active]
    set lines [list "* CLOCK, written by benches/clock.tcl for $active cycles, then held low"]
    lappend lines "Vclk clk_src 0 pwl([lindex $points 0]"
    foreach point [lrange $points 1 end] {
        lappend lines "+ $point"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# COUNT AND WAKE EDGE OF A DECK
proc clock_source::timing {deck} {
    set result {}
    foreach name {count wake_at} {
        set found [regexp -all -inline -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" [clock_source::read $deck]]
        if {[llength $found] != 2} {
            error "$deck: expected one .param $name line"
        }
        set value [lindex $found 1]
        if {[regexp {^([0-9.]+)u$} $value -> number]} {
            set value [expr {$number * 1e-6}]
        }
        if {![string is double -strict $value] || $value < 0} {
            error "$deck: .param $name = [lindex $found 1] is not a plain number"
        }
        lappend result $value
    }
    return $result
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh benches/clock.tcl DECK"
        exit 2
    }
    puts [clock_source::text {*}[clock_source::timing [lindex $::argv 0]]]
}
