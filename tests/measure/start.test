package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root measure start.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_start_[pid]]
file mkdir $folder

proc write {name text} {
    global folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# SYNTHETIC WAKE-UP
# Lines held at zero until the wake edge at 5 us, then rising as 1 - exp(-t/tau) to their
# final values. Each one enters the 1% band at tau ln(100) after the edge.
proc record {name taus finals {stop 100e-6}} {
    set names [list time]
    set columns [list {}]
    foreach tau $taus {
        lappend names line[llength $names]
        lappend columns {}
    }
    for {set t 0.0} {$t <= $stop + 1e-12} {set t [expr {$t + 0.05e-6}]} {
        lset columns 0 end+1 $t
        set k 1
        foreach tau $taus final $finals {
            set tau_after [expr {$t - 5e-6}]
            lset columns $k end+1 [expr {$tau_after <= 0 ? 0.0 : $final * (1 - exp(-$tau_after / $tau))}]
            incr k
        }
    }
    vectors::write [file join $::folder $name.txt] $names $columns
    set text ""
    for {set k 1} {$k < [llength $names]} {incr k} {
        append text "[lindex $names $k] = [lindex $finals $k-1]\n"
    }
    write ${name}_final.txt $text
}

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    error "no $name in $lines"
}

# KNOWN ANSWER
test start-lines-1 {each line enters the band at tau ln(100)} -body {
    record known {2e-6 4e-6} {1e-8 0.6}
    set pairs [start::lines [vectors::read [file join $folder known.txt]] \
        [start::finals [file join $folder known_final.txt]] 5e-6]
    lmap {name time} $pairs {format "%s %.2f" $name [expr {$time * 1e6}]}
} -result {{line1 9.21} {line2 18.42}}

test start-command-1 {the setting's time is that of its slowest line} -body {
    record known {2e-6 4e-6} {1e-8 0.6}
    set lines [start::command $folder 5e-6 known]
    list [format %.2f [figure $lines known_us]] [lsearch -inline $lines {slowest*}]
} -result {18.42 {slowest line of known: line2}}

# WORST OF TWO SETTINGS, BOTH ORDERS
test start-command-2 {the slower setting gives the figure, given first} -body {
    record fast {1e-6 2e-6} {5e-9 0.5}
    record slow {3e-6 1e-6} {5e-9 0.5}
    set lines [start::command $folder 5e-6 slow fast]
    list [format %.2f [figure $lines start_us]] [lindex $lines end]
} -result {13.82 {start_us from slow}}

test start-command-3 {the slower setting gives the figure, given last} -body {
    set lines [start::command $folder 5e-6 fast slow]
    list [format %.2f [figure $lines start_us]] [format %.2f [figure $lines fast_us]] [lindex $lines end]
} -result {13.82 9.21 {start_us from slow}}

test start-lines-2 {the slower line is found in either column} -body {
    set one [start::lines [vectors::read [file join $folder fast.txt]] [start::finals [file join $folder fast_final.txt]] 5e-6]
    set two [start::lines [vectors::read [file join $folder slow.txt]] [start::finals [file join $folder slow_final.txt]] 5e-6]
    list [lindex [extremes::highest $one] 0] [lindex [extremes::highest $two] 0]
} -result {line2 line1}

# A LINE THAT NEVER ARRIVES
test start-lines-3 {a record that ends outside the band fails and names the line} -body {
    record late {2e-6 60e-6} {1e-8 0.6}
    start::command $folder 5e-6 late
} -returnCodes error -match glob -result {late: line2: *outside the 1% band}

test start-lines-4 {a line falling from above enters the band the same way} -body {
    set time {}
    set line {}
    for {set t 0.0} {$t <= 100e-6} {set t [expr {$t + 0.05e-6}]} {
        lappend time $t
        lappend line [expr {$t <= 5e-6 ? 1.8 : 0.9 * (1 + exp(-($t - 5e-6) / 3e-6))}]
    }
    vectors::write [file join $folder falling.txt] {time line1} [list $time $line]
    write falling_final.txt "line1 = 0.9\n"
    set pairs [start::lines [vectors::read [file join $folder falling.txt]] \
        [start::finals [file join $folder falling_final.txt]] 5e-6]
    format %.2f [expr {[lindex $pairs 1] * 1e6}]
} -result 13.82

# SHORT EXCURSIONS
# A settled line at 1.0 with one step out of the band at 30 us, 0.1 us or 1 us long.
proc glitch {name length} {
    set time {}
    set line {}
    for {set t 0.0} {$t <= 60e-6} {set t [expr {$t + 0.01e-6}]} {
        lappend time $t
        if {$t <= 5e-6} {
            lappend line 0.0
        } elseif {$t >= 30e-6 && $t < 30e-6 + $length} {
            lappend line 1.05
        } else {
            lappend line [expr {1 - exp(-($t - 5e-6) / 1e-6)}]
        }
    }
    vectors::write [file join $::folder $name.txt] {time line1} [list $time $line]
    write ${name}_final.txt "line1 = 1.0\n"
    return [start::lines [vectors::read [file join $::folder $name.txt]] \
        [start::finals [file join $::folder ${name}_final.txt]] 5e-6]
}

test start-lines-6 {an excursion shorter than the hold time is not counted} -body {
    format %.2f [expr {[lindex [glitch short 0.1e-6] 1] * 1e6}]
} -result 4.61

test start-lines-7 {an excursion longer than the hold time is counted} -body {
    format %.1f [expr {[lindex [glitch long 1e-6] 1] * 1e6}]
} -result 26.0

# RECORD READ UP TO AN END TIME
# A line settled at 1.0 from the wake edge that steps to 1.1 at 40 us, as a loop diode's
# V_GS does when pre falls and its source follows the capacitors.
proc stepped {name} {
    set time {}
    set line {}
    for {set t 0.0} {$t <= 80e-6} {set t [expr {$t + 0.05e-6}]} {
        lappend time $t
        if {$t <= 5e-6} {
            lappend line 0.0
        } elseif {$t < 40e-6} {
            lappend line [expr {1 - exp(-($t - 5e-6) / 2e-6)}]
        } else {
            lappend line 1.1
        }
    }
    vectors::write [file join $::folder $name.txt] {time line1} [list $time $line]
    write ${name}_final.txt "line1 = 1.0\n"
}

test start-lines-8 {with an end time the record ends there} -body {
    stepped stepped
    set pairs [start::lines [vectors::read [file join $folder stepped.txt]] \
        [start::finals [file join $folder stepped_final.txt]] 5e-6 0.01 0.2e-6 38e-6]
    format %.2f [expr {[lindex $pairs 1] * 1e6}]
} -result 9.21

test start-lines-9 {without an end time the step fails the record} -body {
    start::lines [vectors::read [file join $folder stepped.txt]] \
        [start::finals [file join $folder stepped_final.txt]] 5e-6
} -returnCodes error -match glob -result {*ends 10.00% from the final value*}

test start-command-6 {a setting given with @ is read up to that time} -body {
    set lines [start::command $folder 5e-6 known stepped@38e-6]
    list [format %.2f [figure $lines stepped_us]] [lindex $lines end]
} -result {9.21 {start_us from known}}

test start-command-7 {a setting with two end times fails} -body {
    start::command $folder 5e-6 stepped@38e-6@39e-6
} -returnCodes error -match glob -result {stepped@38e-6@39e-6: expected SETTING or SETTING@END_S}

# MISSING OR GARBLED INPUT
test start-finals-1 {a missing file of final values fails} -body {
    start::finals [file join $folder absent_final.txt]
} -returnCodes error -match glob -result {*no such file}

test start-finals-2 {a garbled line fails} -body {
    start::finals [write garbled_final.txt "line1 = 1e-8\nline2 := 0.6\n"]
} -returnCodes error -match glob -result {*line 2: expected NAME = VALUE*}

test start-finals-3 {a value that is not a number fails} -body {
    start::finals [write nan_final.txt "line1 = nan\n"]
} -returnCodes error -match glob -result {*must be a number*}

test start-finals-4 {a name given twice fails} -body {
    start::finals [write twice_final.txt "line1 = 1\nline1 = 2\n"]
} -returnCodes error -match glob -result {*line1 is given twice}

test start-finals-5 {an empty file fails} -body {
    start::finals [write empty_final.txt ""]
} -returnCodes error -match glob -result {*no final values}

test start-lines-5 {a column without a final value fails} -body {
    write known_final.txt "line1 = 1e-8\n"
    start::lines [vectors::read [file join $folder known.txt]] \
        [start::finals [file join $folder known_final.txt]] 5e-6
} -returnCodes error -match glob -result {*no final value for line2}

test start-command-4 {a missing record fails} -body {
    start::command $folder 5e-6 absent
} -returnCodes error -match glob -result {*absent.txt: no such file}

test start-command-5 {too few arguments fail} -body {
    start::command $folder 5e-6
} -returnCodes error -match glob -result {usage:*}

file delete -force $folder
cleanupTests
