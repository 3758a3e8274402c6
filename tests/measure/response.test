package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root measure response.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_response_[pid]]
file mkdir $folder

# SYNTHETIC RESPONSE
# H(s) = gain / (1 + s/(Q w0) + s^2/w0^2), swept like a deck's .ac dec 20, so fc
# falls between points.
proc lowpass {name fc quality {gain 1.0} {start 10.0} {stop 1e6} {per_decade 20}} {
    set frequency {}
    set real {}
    set imaginary {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set k 0} {$k <= $count} {incr k} {
        set f [expr {$start * 10 ** ($k / double($per_decade))}]
        set x [expr {$f / $fc}]
        set a [expr {1 - $x * $x}]
        set b [expr {$x / $quality}]
        lappend frequency $f
        lappend real [expr {$gain * $a / ($a * $a + $b * $b)}]
        lappend imaginary [expr {-$gain * $b / ($a * $a + $b * $b)}]
    }
    return [vectors::write [file join $::folder $name] {frequency i(vout) i(vout)} \
        [list $frequency $real $imaginary]]
}

proc within {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

set low [lowpass low.dat 3700 0.62]
set high [lowpass high.dat 27000 0.83]

# FC AND Q
test response-1.1 {fc of 3.7 kHz within 0.5%} -body {
    within [response::natural_frequency [response::read $low]] 3700 0.005
} -result 1

test response-1.2 {Q of 0.62 within 0.5%} -body {
    within [response::q [response::read $low]] 0.62 0.005
} -result 1

test response-1.3 {fc of 27 kHz within 0.5%} -body {
    within [response::natural_frequency [response::read $high]] 27000 0.005
} -result 1

test response-1.4 {Q of 0.83 within 0.5%} -body {
    within [response::q [response::read $high]] 0.83 0.005
} -result 1

test response-1.5 {an inverting output with gain gives the same fc and Q} -body {
    set response [response::read [lowpass inverted.dat 3700 0.62 -0.5]]
    list [within [response::natural_frequency $response] 3700 0.005] \
        [within [response::q $response] 0.62 0.005]
} -result {1 1}

test response-1.6 {a sweep ending below fc has no fc} -body {
    response::natural_frequency [response::read [lowpass short.dat 27000 0.83 1.0 10.0 2e4]]
} -returnCodes error -match glob -result {*never reaches -90 degrees*}

test response-1.7 {a sweep starting near fc is refused} -body {
    response::read [lowpass late.dat 3700 0.62 1.0 1000.0]
} -returnCodes error -match glob -result {*start the sweep lower*}

# GAINS
test response-2.1 {DC gain of 0.5} -body {
    format %.3f [response::dc_gain_db [response::read [lowpass half.dat 3700 0.62 0.5]]]
} -result -6.021

test response-2.2 {gain at fc is Q times the DC gain} -body {
    set response [response::read [lowpass half.dat 3700 0.62 0.5]]
    expr {abs([response::gain_db $response 3700] - 20 * log10(0.5 * 0.62)) < 0.01}
} -result 1

test response-2.3 {gain at a frequency above the sweep is refused} -body {
    response::gain_db [response::read $low] 2e6
} -returnCodes error -match glob -result {*outside the sweep*}

# COMMAND LINE
test response-3.1 {command line prints fc and Q under the prefix} -body {
    set output [exec [info nameofexecutable] [file join $root measure response.tcl] $high high]
    regexp {^high_fc_khz = (\S+)\nhigh_q = (\S+)$} $output -> fc quality
    list [within $fc 27 0.005] [within $quality 0.83 0.005]
} -result {1 1}

test response-3.2 {command line options add the gains} -body {
    set output [exec [info nameofexecutable] [file join $root measure response.tcl] $low low -dc -at 100]
    regexp {\nlow_dc_gain_db = (\S+)\nlow_gain_db = (\S+)$} $output -> dc at
    set x [expr {100 / 3700.0}]
    set expected [expr {-10 * log10((1 - $x * $x) ** 2 + ($x / 0.62) ** 2)}]
    list [expr {abs($dc) < 0.001}] [expr {abs($at - $expected) < 0.001}]
} -result {1 1}

test response-3.3 {a bad prefix is refused} -body {
    exec [info nameofexecutable] [file join $root measure response.tcl] $low 1low
} -returnCodes error -match glob -result {*prefix must be*}

file delete -force $folder
cleanupTests
