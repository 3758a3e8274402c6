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
    variable root
    set log [file rootname $deck].log
    # Fixtures that include fixtures name $ROOT, which ngspice reads from the environment.
    set ::env(ROOT) $root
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
        compose [file join $root benches wake_reference.sp] reference.sp
        simulate $folder reference.sp
        compose $deck wake.sp
        simulate $folder wake.sp
    } finally {
        cd $here
    }
    set lines [post::sequence $name result]
    lappend lines {*}[post::before_ready [vectors::read [post::file wake.txt]] iout_signal $result]
    return [concat $lines [post::wake]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1 || [lindex $::argv 0] ni {wake_high wake_low}} {
        puts stderr "usage: tclsh benches/wake.tcl wake_high|wake_low"
        exit 2
    }
    vectors::main [info script] wake::run $::argv
}
