package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root measure noise.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_noise_[pid]]
file mkdir $folder

# SYNTHETIC DENSITIES
# Swept like a deck's .noise dec 10 from 1 Hz, so the band edges fall between points.
proc density {name shape {start 1.0} {stop 1e5}} {
    set frequency {}
    set values {}
    set count [expr {int(round(log10($stop / $start) * 10))}]
    for {set k 0} {$k <= $count} {incr k} {
        set f [expr {$start * 10 ** ($k / 10.0)}]
        lappend frequency $f
        lappend values [{*}$shape $f]
    }
    return [vectors::read [vectors::write [file join $::folder $name] {frequency onoise_spectrum} \
        [list $frequency $values]]]
}

set flat [density flat.dat {apply {f {expr {1e-12}}}}]

# Squared density rising linearly with frequency, which the trapezoid integrates exactly.
set rising [density rising.dat {apply {f {expr {1e-12 * sqrt(1 + $f / 1e3)}}}}]

# RMS NOISE
test noise-1.1 {flat 1 pA/sqrt(Hz) from 10 Hz to 10 kHz is 99.95 pA} -body {
    set rms [noise::integrate $flat 10 1e4]
    expr {abs($rms / 99.95e-12 - 1) < 0.001}
} -result 1

test noise-1.2 {band edges between points} -body {
    set rms [noise::integrate $rising 15 7.5e3]
    set exact [expr {1e-12 * sqrt((7.5e3 - 15) + (7.5e3 ** 2 - 15 ** 2) / 2e3)}]
    expr {abs($rms / $exact - 1) < 1e-9}
} -result 1

test noise-1.3 {dynamic range of 141 nA over the flat noise} -body {
    set decibels [noise::dynamic_range_db 141e-9 [noise::integrate $flat 10 1e4]]
    list [format %.2f $decibels] \
        [expr {abs($decibels - 20 * log10(141e-9 / 99.95e-12)) < 0.01}]
} -result {62.99 1}

# REFUSED BANDS AND DATA
test noise-2.1 {band above the data} -body {
    noise::integrate $flat 10 2e5
} -returnCodes error -match glob -result {*outside the data*}

test noise-2.2 {band below the data} -body {
    noise::integrate $flat 0.5 1e4
} -returnCodes error -match glob -result {*outside the data*}

test noise-2.3 {falling band} -body {
    noise::integrate $flat 1e4 10
} -returnCodes error -match glob -result {*band must rise*}

test noise-2.4 {negative density} -body {
    noise::integrate [density negative.dat {apply {f {expr {$f > 100 ? -1e-12 : 1e-12}}}}] 10 1e4
} -returnCodes error -match glob -result {*negative noise density*}

test noise-2.5 {no signal} -body {
    noise::dynamic_range_db 0 1e-10
} -returnCodes error -match glob -result {*above zero*}

# COMMAND LINE
test noise-3.1 {command line prints noise and dynamic range} -body {
    exec [info nameofexecutable] [file join $root measure noise.tcl] \
        [file join $folder flat.dat] 10 10000 1.41e-7
} -result "noise_pa = 99.95\ndr_db = 62.9887"

test noise-3.2 {command line refuses a file with an extra column} -body {
    set path [vectors::write [file join $folder wide.dat] {frequency a b} {{1 2} {1 1} {1 1}}]
    exec [info nameofexecutable] [file join $root measure noise.tcl] $path 1 2
} -returnCodes error -match glob -result {error: noise.tcl: *exactly 2 expected*}

file delete -force $folder
cleanupTests
