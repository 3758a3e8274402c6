package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root measure gain.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_gain_[pid]]
file mkdir $folder

# SYNTHETIC FUNCTION RUN
# A 0.1 ms wake-up ramp to 400 nA, then one whole period of a 5 kHz tone with a
# small second harmonic, as the function bench records it. The tone starts at a
# zero crossing, so the record is continuous.
proc run {name amplitude {stop 3e-4} {seed 5}} {
    set pi [expr {acos(-1)}]
    set w [expr {2 * $pi * 5e3}]
    expr {srand($seed)}
    set time {}
    set current {}
    set t 0.0
    while 1 {
        lappend time $t
        if {$t < 1e-4} {
            lappend current [expr {400e-9 * $t / 1e-4 + 50e-9 * sin(7 * $w * $t)}]
        } else {
            lappend current [expr {400e-9 + $amplitude * sin($w * ($t - 1e-4))
                + 0.01 * abs($amplitude) * sin(2 * $w * ($t - 1e-4))}]
        }
        if {$t >= $stop} {
            break
        }
        set t [expr {min($stop, $t + 0.5e-6 * (0.5 + rand()))}]
    }
    return [vectors::read [vectors::write [file join $::folder $name] {time i(vout)} \
        [list $time $current]]]
}

# GAIN
test gain-1.1 {half the input amplitude is -6.02 dB} -body {
    format %.2f [gain::measure [run half.dat 100e-9] 1 5e3 200e-9]
} -result -6.02

test gain-1.2 {twice the input amplitude is +6.02 dB} -body {
    format %.2f [gain::measure [run double.dat 400e-9] 1 5e3 200e-9]
} -result 6.02

test gain-1.3 {an inverted output of equal amplitude is 0 dB} -body {
    expr {abs([gain::measure [run inverted.dat -200e-9] i(vout) 5e3 200e-9]) < 0.01}
} -result 1

test gain-1.4 {the first period, with the wake-up ramp, would read differently} -body {
    set data [run half.dat 100e-9]
    set samples [vectors::resample [vectors::column $data 0] [vectors::column $data 1] 0 2e-4 256]
    set amplitude [lindex [distortion::bin $samples 1] 0]
    expr {abs(20 * log10($amplitude / 200e-9) + 6.02) > 0.5}
} -result 1

# REFUSED WINDOWS
test gain-2.1 {more periods than the record holds} -body {
    gain::measure [run half.dat 100e-9] 1 5e3 200e-9 2
} -returnCodes error -match glob -result {*holds 1.500 periods*}

test gain-2.2 {a fractional number of periods} -body {
    gain::measure [run half.dat 100e-9] 1 5e3 200e-9 0.5
} -returnCodes error -match glob -result {*whole number*}

test gain-2.3 {a zero input amplitude} -body {
    gain::measure [run half.dat 100e-9] 1 5e3 0
} -returnCodes error -match glob -result {*above zero*}

# COMMAND LINE
test gain-3.1 {command line prints the gain} -body {
    run half.dat 100e-9
    exec [info nameofexecutable] [file join $root measure gain.tcl] [file join $folder half.dat] 1 5000 2e-07
} -match regexp -result {^gain_db = -6\.02\d*$}

file delete -force $folder
cleanupTests
