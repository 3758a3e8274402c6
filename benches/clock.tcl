namespace eval clock_source {}

proc clock_source::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# CLOCK OF A CLOCKED DECK
# The clock of benches/clock.sp, with the inner points of its edges for the cycles in which
# the sequencer acts, from the start to eight cycles past the end of the precharge. After
# that every flip-flop holds its state with D equal to Q, and the clock runs on with plain
# 5 ns edges, which spares the long records three steps in five. A flip-flop that flipped
# there would raise pre or pd and move the output out of its band.
proc clock_source::text {count wake_at} {
    set active [expr {int(ceil($wake_at / 1e-6 - 1e-6)) + $count + 12}]
    set fine {0.2525 0.5 0.2530 0.6 0.2535 0.7 0.2540 0.8 0.2550 1
        0.75 1 0.7530 0.4 0.7535 0.3 0.7540 0.2 0.7545 0.1 0.7550 0}
    set plain {0.2550 1 0.75 1 0.7550 0}
    set points [list "0 0"]
    for {set cycle 0} {$cycle <= $active} {incr cycle} {
        if {$cycle == $active} {
            lappend points [format "%gu 0" $cycle]
        }
        lappend points [format "%gu 0" [expr {$cycle + 0.25}]]
        foreach {time level} [expr {$cycle < $active ? $fine : $plain}] {
            lappend points [format "%.4fu {%g*vdd}" [expr {$cycle + $time}] $level]
        }
    }
    lappend points [format "%gu 0" [expr {$active + 1.0}]]
    set lines [list "* CLOCK, written by benches/clock.tcl for $active cycles with inner edge points"]
    lappend lines "Vclk clk_src 0 pwl([lindex $points 0]"
    foreach point [lrange $points 1 end] {
        lappend lines "+ $point"
    }
    lappend lines "+ ) r=${active}u"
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
