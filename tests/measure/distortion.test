package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root measure distortion.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_distortion_[pid]]
file mkdir $folder

# SYNTHETIC TONE
# 400 nA bias, 200 nA at 1 kHz, 1% second and 0.5% third harmonic, and a start-up
# transient that only the first periods see. Steps vary from a quarter to three
# quarters of the mean, as a simulator's do.
proc tone {name stop {mean_step 2.5e-6} {seed 7}} {
    set pi [expr {acos(-1)}]
    set w [expr {2 * $pi * 1000}]
    expr {srand($seed)}
    set time {}
    set current {}
    set t 0.0
    while 1 {
        lappend time $t
        lappend current [expr {400e-9 + 200e-9 * sin($w * $t + 0.3)
            + 2e-9 * sin(2 * $w * $t + 1.1) + 1e-9 * sin(3 * $w * $t - 0.4)
            + 300e-9 * exp(-$t / 1e-4)}]
        if {$t >= $stop} {
            break
        }
        set t [expr {min($stop, $t + $mean_step * (0.5 + rand()))}]
    }
    return [vectors::write [file join $::folder $name] {time i(vout)} [list $time $current]]
}

set record [vectors::read [tone tone.dat 5.3e-3]]
set thd [expr {100 * hypot(0.01, 0.005)}]

# THD
test distortion-1.1 {THD of 1% second and 0.5% third harmonic is 1.118%} -body {
    set result [distortion::analyse $record 1 1000 4]
    expr {abs([dict get $result thd_pct] - $thd) < 0.01}
} -result 1

test distortion-1.2 {fundamental amplitude and DC level of the window} -body {
    set result [distortion::analyse $record i(vout) 1000 4]
    list [expr {abs([dict get $result fundamental] / 200e-9 - 1) < 1e-3}] \
        [expr {abs([dict get $result dc] / 400e-9 - 1) < 1e-3}]
} -result {1 1}

test distortion-1.3 {each harmonic in its own bin} -body {
    set harmonics [dict get [distortion::analyse $record 1 1000 4] harmonics]
    list [format %.2f [expr {[lindex $harmonics 0] * 1e9}]] \
        [format %.2f [expr {[lindex $harmonics 1] * 1e9}]] \
        [expr {[tcl::mathfunc::max {*}[lrange $harmonics 2 end]] < 0.01e-9}]
} -result {2.00 1.00 1}

test distortion-1.4 {a record of exactly the periods asked is used whole} -body {
    set exact [vectors::read [tone exact.dat 3e-3]]
    set samples [distortion::window $exact 1 1000 3]
    llength $samples
} -result 768

test distortion-1.5 {the start-up transient shows in a window that reaches it} -body {
    set result [distortion::analyse $record 1 1000 5]
    expr {abs([dict get $result thd_pct] - $thd) > 0.02}
} -result 1

# REFUSED WINDOWS
test distortion-2.1 {a record shorter than the periods asked} -body {
    distortion::analyse $record 1 1000 6
} -returnCodes error -match glob -result {*holds 5.300 periods of 1000.0 Hz, 6 asked*}

test distortion-2.2 {a fractional number of periods} -body {
    distortion::analyse $record 1 1000 2.5
} -returnCodes error -match glob -result {*number of periods must be a whole number*}

test distortion-2.3 {a fractional number of points a period} -body {
    distortion::analyse $record 1 1000 4 256.5
} -returnCodes error -match glob -result {*points a period must be a whole number*}

test distortion-2.4 {too few points a period for the tenth harmonic} -body {
    distortion::analyse $record 1 1000 4 16
} -returnCodes error -match glob -result {*at least 32*}

test distortion-2.5 {steps too coarse for interpolation} -body {
    distortion::analyse [vectors::read [tone coarse.dat 5.3e-3 2e-5]] 1 1000 4
} -returnCodes error -match glob -result {*time step of*}

test distortion-2.6 {the scale is not a signal} -body {
    distortion::analyse $record 0 1000 4
} -returnCodes error -match glob -result {*is the scale*}

# COMMAND LINE
test distortion-3.1 {command line prints THD, fundamental and DC} -body {
    set output [exec [info nameofexecutable] [file join $root measure distortion.tcl] \
        [file join $folder tone.dat] 1 1000 4]
    regexp {^thd_pct = (\S+)\nfundamental_na = (\S+)\ndc_na = (\S+)$} $output -> measured fundamental dc
    list [expr {abs($measured - $thd) < 0.01}] [format %.1f $fundamental] [format %.1f $dc]
} -result {1 200.0 400.0}

file delete -force $folder
cleanupTests
