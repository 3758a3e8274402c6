package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root measure sequence.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_sequence_[pid]]
file mkdir $folder

source [file join $root tests measure sequence_record.tcl]

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    error "no $name in $lines"
}

# The four wake-ups of the sequencer bench: counts 0, 1, 32 and 255.
set bench {{0 5.0 10.0} {1 12.0 18.0} {32 20.0 57.0} {255 59.0 {}}}

# KNOWN ANSWER
test sequence-1.1 {the four counts of the sequencer bench, every length right} -body {
    set lines [sequence::report [sequence::analyse [vectors::read [record bench.txt $bench]] {0 1 32 255}]]
    list [lindex $lines 0] [lindex $lines 4] [lindex $lines 8] [lindex $lines 12] [figure $lines cycle_error]
} -result {{count 0: pre 1 cycles against 1, preset 0 against 0, release 3 against 3}\
    {count 1: pre 2 cycles against 2, preset 1 against 1, release 3 against 3}\
    {count 32: pre 33 cycles against 33, preset 16 against 16, release 3 against 3}\
    {count 255: pre 256 cycles against 256, preset 128 against 128, release 3 against 3} 0}

test sequence-1.2 {figures for each count} -body {
    set lines [sequence::report [sequence::analyse [vectors::read [record bench.txt $bench]] {0 1 32 255}]]
    list [figure $lines pre_cycles_count255] [figure $lines preset_cycles_count255] \
        [figure $lines release_cycles_count0] [figure $lines preset_cycles_count0]
} -result {256 128 3 0}

test sequence-1.3 {one wake-up held to the end of the record passes the check} -body {
    sequence::check [record single.txt {{32 5.0 {}}}] 32
} -result {{pre_cycles = 33} {preset_cycles = 16}}

# FAULTS CAUGHT
test sequence-2.1 {pre one cycle short} -body {
    set lines [sequence::report [sequence::analyse [vectors::read [record short.txt $bench 0 pre_extra -1]] {0 1 32 255}]]
    list [figure $lines pre_cycles_count32] [figure $lines cycle_error]
} -result {32 1}

test sequence-2.2 {pre twice as long} -body {
    set lines [sequence::report [sequence::analyse [vectors::read [record double.txt {{32 5.0 {}}} 80e-6 pre_scale 2]] {32}]]
    list [figure $lines pre_cycles_count32] [figure $lines cycle_error]
} -result {66 33}

test sequence-2.3 {a release one cycle early, as a race through the synchroniser} -body {
    set lines [sequence::report [sequence::analyse [vectors::read [record early.txt {{32 5.0 {}}} 0 release_extra -1]] {32}]]
    list [figure $lines release_cycles_count32] [figure $lines pre_cycles_count32] [figure $lines cycle_error]
} -result {2 33 1}

test sequence-2.4 {preset a cycle long} -body {
    set lines [sequence::report [sequence::analyse [vectors::read [record preset.txt $bench 0 preset_extra 1]] {0 1 32 255}]]
    list [figure $lines preset_cycles_count0] [figure $lines preset_cycles_count32] [figure $lines cycle_error]
} -result {1 17 1}

test sequence-2.5 {outputs moved by the falling clock edge fail} -body {
    sequence::analyse [vectors::read [record falling.txt {{32 5.0 {}}} 0 edge fall]] {32}
} -returnCodes error -match glob -result {*the rise of pre at * periods after a rising clock edge, not within half a period}

test sequence-2.6 {pre swapped for its complement fails} -body {
    sequence::analyse [vectors::read [record inverted.txt {{32 5.0 {}}} 0 invert_pre 1]] {32}
} -returnCodes error -match glob -result {*pre rose 1 and fell 1 times, one pulse expected}

test sequence-2.7 {pre that never falls fails} -body {
    sequence::analyse [vectors::read [record endless.txt {{32 5.0 {}}} 30e-6]] {32}
} -returnCodes error -match glob -result {*pre rose 1 and fell 0 times, one pulse expected}

test sequence-2.8 {the check fails with the lengths and no figure} -body {
    sequence::check [record checked.txt {{32 5.0 {}}} 0 pre_extra -1] 32
} -returnCodes error -match glob -result {*miscounted in simulation (count 32): pre 32 cycles against 33, preset 16 against 16*}

# WORST OF SEVERAL
test sequence-3.1 {the larger difference first} -body {
    set path [record first.txt {{4 5.0 14.0} {8 16.0 {}}} 0]
    set one [sequence::report [sequence::analyse [vectors::read $path] {2 8}]]
    list [figure $one cycle_error] [lindex $one end]
} -result {2 {cycle_error at count 2}}

test sequence-3.2 {the larger difference last} -body {
    set path [record last.txt {{8 5.0 18.0} {4 20.0 {}}} 0]
    set one [sequence::report [sequence::analyse [vectors::read $path] {8 2}]]
    list [figure $one cycle_error] [lindex $one end]
} -result {2 {cycle_error at count 2}}

test sequence-3.3 {both wake-ups short, the worst second} -body {
    set path [record both.txt {{4 5.0 14.0} {8 16.0 {}}} 0]
    set one [sequence::report [sequence::analyse [vectors::read $path] {5 10}]]
    list [figure $one cycle_error] [lindex $one end]
} -result {2 {cycle_error at count 10}}

# BAD INPUT
test sequence-4.1 {a missing record fails} -body {
    sequence::check [file join $folder absent.txt] 32
} -returnCodes error -match glob -result {*no such file}

test sequence-4.2 {a record without preset fails} -body {
    sequence::check [record nopreset.txt {{32 5.0 {}}} 0 drop_column preset_out] 32
} -returnCodes error -match glob -result {*no column preset_out*}

test sequence-4.3 {a garbled field fails} -body {
    sequence::check [record garbled.txt {{32 5.0 {}}} 0 garble 1] 32
} -returnCodes error -match glob -result {*is not a number (1.8o)}

test sequence-4.4 {more counts than wake-ups fail} -body {
    sequence::analyse [vectors::read [record three.txt {{32 5.0 {}}}]] {0 32}
} -returnCodes error -match glob -result {*1 wake-ups for 2 counts (0, 32)}

test sequence-4.5 {a count beyond 8 bits fails} -body {
    sequence::analyse [vectors::read [record wide.txt {{32 5.0 {}}}]] {256}
} -returnCodes error -result {count 256 does not fit the sequencer's 8 bits}

test sequence-4.6 {a count that is no whole number fails} -body {
    sequence::analyse [vectors::read [record half.txt {{32 5.0 {}}}]] {3.5}
} -returnCodes error -match glob -result {a count must be a whole number*}

test sequence-4.7 {the command line without a count fails} -body {
    sequence::command [record plain.txt {{32 5.0 {}}}]
} -returnCodes error -match glob -result {usage:*}

# OUTPUT BEFORE READY
proc current {name samples} {
    set time {}
    set values {}
    foreach {t value} $samples {
        lappend time $t
        lappend values $value
    }
    vectors::read [vectors::write [file join $::folder $name] {time iout_signal} [list $time $values]]
}

test sequence-5.1 {the negative peak is the larger} -body {
    sequence::peak [current negative.txt {0 0 1e-6 -3.2e-6 2e-6 1.5e-6 3e-6 0 4e-6 9e-6}] iout_signal 0.5e-6 3.5e-6
} -result {-3.2e-6 1e-6}

test sequence-5.2 {the positive peak is the larger} -body {
    sequence::peak [current positive.txt {0 0 1e-6 1.5e-6 2e-6 -3.2e-6 3e-6 4e-6 4e-6 -9e-6}] iout_signal 0.5e-6 3.5e-6
} -result {4e-6 3e-6}

test sequence-5.3 {a window without samples fails} -body {
    sequence::peak [current sparse.txt {0 0 1e-6 1e-6}] iout_signal 0.2e-6 0.4e-6
} -returnCodes error -match glob -result {*no sample of iout_signal from 0.2e-6 to 0.4e-6 s}

test sequence-5.4 {charge of a constant 1 uA over 2 us} -body {
    format %.4g [sequence::charge [current constant.txt {0 1e-6 1e-6 1e-6 4e-6 1e-6}] iout_signal 0.5e-6 2.5e-6]
} -result 2e-12

test sequence-5.5 {charge of a ramp, the ends interpolated} -body {
    format %.4g [sequence::charge [current ramp.txt {0 0 4e-6 4e-6}] iout_signal 1e-6 3e-6]
} -result 4e-12

test sequence-5.6 {a spike of either sign cancels} -body {
    format %.3g [sequence::charge [current spikes.txt {0 0 1e-6 -2e-6 2e-6 0 3e-6 2e-6 4e-6 0}] iout_signal 0 4e-6]
} -result 0

test sequence-5.7 {a window past the record fails} -body {
    sequence::charge [current short.txt {0 0 1e-6 1e-6}] iout_signal 0.5e-6 2e-6
} -returnCodes error -match glob -result {*is not inside the record*}

file delete -force $folder
cleanupTests
