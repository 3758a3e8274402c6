package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root benches post.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bench_post_[pid]]
file mkdir $folder
set env(SIGNOFF_DIR) $folder

proc write {name text} {
    set channel [open [file join $::folder $name] w]
    puts -nonewline $channel $text
    close $channel
}

# CORE STATES FILES
# One setting's operating point and its two records, settled at the given fractions of the
# operating point's I_C1 (1.0 is on it), with C1 and C2 held at their operating points.
proc setting {name low high} {
    write ${name}_op.txt "i_c1 = 3e-7\nc1 = 0.6\nc2 = 0.58\n"
    foreach start {c1_low c1_high} level [list $low $high] {
        set time {}
        set current {}
        set first {}
        set second {}
        for {set t 0.0} {$t <= 1e-3 + 1e-12} {set t [expr {$t + 2e-6}]} {
            lappend time $t
            lappend current [expr {3e-7 * $level * (1 - exp(-$t / 20e-6))}]
            lappend first 0.6
            lappend second 0.58
        }
        vectors::write [file join $::folder ${name}_$start.txt] {time i_c1 c1 c2} \
            [list $time $current $first $second]
    }
}

source [file join $root tests measure sequence_record.tcl]

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return [format %.3f $value]
        }
    }
    error "no $name"
}

# KNOWN ANSWER AND THE WORSE SETTING, EITHER WAY ROUND
test post-core-states-1 {the low range setting is the worse} -body {
    setting high_16k 1.0 1.001
    setting low_0 1.02 1.0
    set lines [post::core_states]
    list [figure $lines high_16k_ic1_error_pct] [figure $lines low_0_ic1_error_pct] \
        [figure $lines ic1_error_pct] [lindex $lines end]
} -result {0.100 2.000 2.000 {ic1_error_pct from low_0}}

test post-core-states-2 {the 16 kHz setting is the worse} -body {
    setting high_16k 0.97 1.0
    setting low_0 1.0 1.005
    set lines [post::core_states]
    list [figure $lines ic1_error_pct] [lindex $lines end]
} -result {3.000 {ic1_error_pct from high_16k}}

# MISSING OR GARBLED INPUT
test post-core-states-3 {a missing operating point fails} -body {
    file delete [file join $folder low_0_op.txt]
    post::core_states
} -returnCodes error -match glob -result {*low_0_op.txt: no such file}

test post-core-states-4 {an operating point without I_C1 fails} -body {
    write low_0_op.txt "c1 = 0.6\nc2 = 0.58\n"
    post::core_states
} -returnCodes error -match glob -result {*no operating point for i_c1}

test post-core-states-5 {a garbled record fails} -body {
    setting low_0 1.0 1.0
    write low_0_c1_high.txt "time i_c1 c1 c2\n0 1e-7 0.6\n"
    post::core_states
} -returnCodes error -match glob -result {*3 fields, the header has 4}

# SEQUENCER OF THE FUNCTION BENCH
# The deck's count is 32 and its wake edge at 5 us.
test post-function-1 {a precharge one cycle short fails before the gain is measured} -body {
    record sequence.txt {{32 5.0 {}}} 60e-6 pre_extra -1
    post::function
} -returnCodes error -match glob -result {*miscounted in simulation (count 32): pre 32 cycles against 33*}

test post-function-2 {pre and preset of the deck's count} -body {
    record sequence.txt {{32 5.0 {}}} 60e-6
    post::sequence function
} -result {{pre_cycles = 33} {preset_cycles = 16}}

test post-function-3 {the wake_low deck's count of 64} -body {
    record sequence.txt {{64 5.0 {}}} 80e-6
    post::sequence wake_low
} -result {{pre_cycles = 65} {preset_cycles = 32}}

test post-function-4 {without a record it fails} -body {
    file delete [file join $folder sequence.txt]
    post::sequence wake_high
} -returnCodes error -match glob -result {*sequence.txt: no such file}

test post-function-5 {the output before ready, not the larger step after it} -body {
    set data [vectors::read [vectors::write [file join $folder output.txt] {time iout_signal} \
        {{0 7e-6 7.3e-6 20e-6 40.3e-6 41e-6} {0 0 1.5e-6 3e-9 -8e-8 4e-7}}]]
    post::before_ready $data iout_signal {pd_fall_time 7.25e-6 ready_rise_time 40.25e-6}
} -result {{iout_before_ready_na = 1500} {iout_before_ready_at_us = 7.3} {charge_before_ready_fc = 8835.24}}

# SEQUENCER ALONE
test post-sequencer-1 {the decks' counts in their order} -body {
    list [post::counts [file join $root benches sequencer.sp]] \
        [post::counts [file join $root benches sequencer_top.sp]]
} -result {{0 1 32} 255}

test post-sequencer-2 {the three wake-ups of the deck} -body {
    record sequence.txt {{0 5.0 10.0} {1 12.0 18.0} {32 20.0 {}}}
    set lines [post::sequencer]
    list [figure $lines pre_cycles_count32] [figure $lines cycle_error]
} -result {33.000 0.000}

test post-sequencer-3 {counts out of order fail} -body {
    write counts.sp "title\n.param count_1 = 0\n.param count_3 = 32\n"
    post::counts [file join $folder counts.sp]
} -returnCodes error -match glob -result {*count_3 where count_2 was expected}

test post-sequencer-4 {a count that is an expression fails} -body {
    write counts.sp "title\n.param count_1 = {2*16}\n"
    post::counts [file join $folder counts.sp]
} -returnCodes error -match glob -result {count_1 of * must be a whole number*}

test post-sequencer-5 {a deck without counts fails} -body {
    write counts.sp "title\n.param count = 32\n"
    post::counts [file join $folder counts.sp]
} -returnCodes error -match glob -result {*no .param count_1 line}

test post-sequencer-6 {the top count's deck} -body {
    record sequence.txt {{255 5.0 {}}}
    set lines [post::sequencer_top]
    list [figure $lines pre_cycles_count255] [figure $lines preset_cycles_count255] [figure $lines cycle_error]
} -result {256.000 128.000 0.000}

file delete -force $folder
cleanupTests
