package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root measure settling.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_settling_[pid]]
file mkdir $folder

# SYNTHETIC WAKE-UP
# The output sits at 20% of its final 400 nA until the wake edge, then follows the
# step response of a second-order low-pass at 16 kHz with Q 0.707.
set final 400e-9
set pi [expr {acos(-1)}]
set natural [expr {2 * $pi * 16e3}]
set damping [expr {1 / (2 * 0.707)}]
set ringing [expr {$natural * sqrt(1 - $damping * $damping)}]

proc step {tau} {
    global final natural damping ringing
    if {$tau <= 0} {
        return [expr {0.2 * $final}]
    }
    set decay [expr {exp(-$damping * $natural * $tau)}]
    return [expr {$final - 0.8 * $final * $decay
        * (cos($ringing * $tau) + $damping * $natural / $ringing * sin($ringing * $tau))}]
}

# A fast rise to 94% that creeps the last 6% with a 10 ms time constant.
proc creep {tau} {
    global final
    if {$tau <= 0} {
        return [expr {0.2 * $final}]
    }
    return [expr {$final * (1 - 0.06 * exp(-$tau / 10e-3) - 0.74 * exp(-$tau / 5e-6))}]
}

proc record {name shape wake stop {sign 1} {seed 3}} {
    expr {srand($seed)}
    set time {}
    set current {}
    set t 0.0
    while 1 {
        lappend time $t
        lappend current [expr {$sign * [$shape [expr {$t - $wake}]]}]
        if {$t >= $stop} {
            break
        }
        set t [expr {min($stop, $t + 0.25e-6 * (0.5 + rand()))}]
    }
    return [vectors::read [vectors::write [file join $::folder $name] {time i(vout)} \
        [list $time $current]]]
}

# Last time the exact response leaves the band, by a backward scan and bisection.
proc expected {shape band stop} {
    global final
    set outside {apply {{shape band tau} {
        expr {abs([$shape $tau] - $::final) > $band * $::final}
    }}}
    set tau $stop
    while {![{*}$outside $shape $band $tau]} {
        set tau [expr {$tau - 0.05e-6}]
    }
    set low $tau
    set high [expr {$tau + 0.05e-6}]
    for {set k 0} {$k < 40} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$outside $shape $band $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

set early [record early.dat step 20e-6 200e-6]
set late [record late.dat step 60e-6 240e-6]
set answer [expected step 0.02 180e-6]

# SETTLING TIME
test settling-1.1 {second-order step into 2%} -body {
    set settle [dict get [settling::measure $early 1 20e-6 $final] settle]
    expr {abs($settle - $answer) < 0.05e-6}
} -result 1

test settling-1.2 {the answer is a real settling time, not a rounding} -body {
    expr {$answer > 20e-6 && $answer < 80e-6}
} -result 1

test settling-1.3 {the wake edge is subtracted} -body {
    set settle [dict get [settling::measure $late 1 60e-6 $final] settle]
    expr {abs($settle - $answer) < 0.05e-6}
} -result 1

test settling-1.4 {a wake edge swapped for a later one is caught} -body {
    set settle [dict get [settling::measure $early 1 60e-6 $final] settle]
    expr {abs($settle - $answer) < 1e-6}
} -result 0

test settling-1.5 {an inverted output settles alike} -body {
    set inverted [record inverted.dat step 20e-6 200e-6 -1]
    set settle [dict get [settling::measure $inverted 1 20e-6 [expr {-$final}]] settle]
    expr {abs($settle - $answer) < 0.05e-6}
} -result 1

test settling-1.6 {a wider band settles sooner} -body {
    set settle [dict get [settling::measure $early 1 20e-6 $final 0.05] settle]
    expr {abs($settle - [expected step 0.05 180e-6]) < 0.05e-6 && $settle < $answer}
} -result 1

test settling-1.7 {end error is signed and in the band} -body {
    set error [dict get [settling::measure $early 1 20e-6 $final] end_error]
    expr {abs($error) < 0.02}
} -result 1

# RECORDS THAT CANNOT SHOW SETTLING
test settling-2.1 {the record ends outside the band} -body {
    settling::measure [record short.dat step 20e-6 35e-6] 1 20e-6 $final
} -returnCodes error -match glob -result {*record ends * from the final level, outside the 2% band*}

test settling-2.2 {a slow tail 6% off at the record end} -body {
    settling::measure [record creep.dat creep 20e-6 200e-6] 1 20e-6 $final
} -returnCodes error -match glob -result {*record ends -5.89% from the final level, outside the 2% band*}

test settling-2.3 {the same tail would pass against its own end, so the final level is the caller's} -body {
    set creeping [record creep.dat creep 20e-6 200e-6]
    set tail [lindex [vectors::column $creeping 1] end]
    dict exists [settling::measure $creeping 1 20e-6 $tail] settle
} -result 1

test settling-2.4 {a wake edge after the record} -body {
    settling::measure $early 1 250e-6 $final
} -returnCodes error -match glob -result {*outside the record*}

test settling-2.5 {a zero final level} -body {
    settling::measure $early 1 20e-6 0
} -returnCodes error -match glob -result {*must not be zero*}

test settling-2.6 {a band given in percent} -body {
    settling::measure $early 1 20e-6 $final 2
} -returnCodes error -match glob -result {*too wide*}

# COMMAND LINE
test settling-3.1 {command line prints the settling time and end error} -body {
    set output [exec [info nameofexecutable] [file join $root measure settling.tcl] \
        [file join $folder early.dat] i(vout) 2e-05 4e-07]
    regexp {^settle_us = (\S+)\nend_error_pct = (\S+)$} $output -> settle error
    list [expr {abs($settle - $answer * 1e6) < 0.05}] [expr {abs($error) < 2}]
} -result {1 1}

test settling-3.2 {command line prints nothing for a record ending outside the band} -body {
    catch {exec [info nameofexecutable] [file join $root measure settling.tcl] \
        [file join $folder creep.dat] 1 2e-05 4e-07} output
    set output
} -match glob -result {error: settling.tcl: *outside the 2% band}

file delete -force $folder
cleanupTests
