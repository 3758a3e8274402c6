source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval wake {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc wake::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc wake::text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# DECK
# A bench deck with the corner's header and the cells' netlist in front of its body, as
# signoff runs a plain deck.
proc wake::compose {source target} {
    variable root
    set lines [split [text $source] \n]
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    set channel [open $target w]
    puts $channel [lindex $lines 0]
    puts $channel ".include [environment SIGNOFF_HEADER]"
    puts $channel ".include [environment SIGNOFF_NETLIST]"
    puts -nonewline $channel $body
    close $channel
}

# SIMULATION
# A run fails on its exit code and on any error that ngspice reports and carries on past.
proc wake::simulate {folder deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $deck: $message (see [file join $folder $log])"
    }
    foreach line [split [text $log] \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|Timestep too small|simulation\(s\) aborted|^Undefined parameter} $line]} {
            error "ngspice reported '[string trim $line]' in [file join $folder $log]"
        }
    }
}

# CODE AND RANGE OF A WAKE DECK
proc wake::setting {deck} {
    set lines [split [text $deck] \n]
    set code [lsearch -all -inline -regexp $lines {^\.param\s+code\s*=}]
    set range [lsearch -all -inline -regexp $lines {^\.param\s+high\s*=}]
    if {[llength $code] != 1 || [llength $range] != 1} {
        error "$deck: expected one code line and one range line,\
            found [llength $code] and [llength $range]"
    }
    return [concat $code $range]
}

# CLOCK OF A WAKE DECK
# The clock of benches/clock.sp, with the inner points of its edges for the cycles in which
# the sequencer acts, from the start to eight cycles past the end of the precharge. After
# that every flip-flop holds its state with D equal to Q, and the clock runs on with plain
# 5 ns edges, which spares the long records three steps in five. A flip-flop that flipped
# there would raise pre or pd and move the output out of its band.
proc wake::clock {count wake_at} {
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
    set lines [list "* CLOCK, written by benches/wake.tcl for $active cycles with inner edge points"]
    lappend lines "Vclk clk_src 0 pwl([lindex $points 0]"
    foreach point [lrange $points 1 end] {
        lappend lines "+ $point"
    }
    lappend lines "+ ) r=${active}u"
    return [join $lines \n]
}

# COUNT AND WAKE EDGE OF A WAKE DECK
proc wake::timing {deck} {
    set result {}
    foreach name {count wake_at} {
        set found [regexp -all -inline -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" [text $deck]]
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

# WAKE BENCH
# The settled level comes from a separate operating point of the awake filter at the wake
# deck's own code and range, so the clocked transient carries no second filter.
proc wake::run {name} {
    variable root
    set folder [environment SIGNOFF_DIR]
    set deck [file join $root benches $name.sp]
    set setting [setting $deck]

    set here [pwd]
    cd $folder
    try {
        set channel [open setting.sp w]
        puts $channel [join $setting \n]
        close $channel
        set channel [open clock.sp w]
        puts $channel [clock {*}[timing $deck]]
        close $channel
        compose [file join $root benches wake_reference.sp] reference.sp
        simulate $folder reference.sp
        compose $deck wake.sp
        simulate $folder wake.sp
    } finally {
        cd $here
    }
    return [post::wake]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1 || [lindex $::argv 0] ni {wake_high wake_low}} {
        puts stderr "usage: tclsh benches/wake.tcl wake_high|wake_low"
        exit 2
    }
    vectors::main [info script] wake::run $::argv
}
