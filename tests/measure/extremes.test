package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root measure extremes.tcl]

# BOTH ORDERS
test extremes-1.1 {lowest, low value first} -body {
    extremes::lowest {low_top 0.61 high_top 0.79}
} -result {low_top 0.61}

test extremes-1.2 {lowest, low value last} -body {
    extremes::lowest {low_top 0.79 high_top 0.61}
} -result {high_top 0.61}

test extremes-1.3 {highest, high value last} -body {
    extremes::highest {low_top 0.61 high_top 0.79}
} -result {high_top 0.79}

test extremes-1.4 {highest, high value first} -body {
    extremes::highest {low_top 0.79 high_top 0.61}
} -result {low_top 0.79}

test extremes-1.5 {extremes in the middle of five} -body {
    set pairs {a 0.70 b 0.85 c 0.60 d 0.72 e 0.71}
    list [extremes::lowest $pairs] [extremes::highest $pairs]
} -result {{c 0.6} {b 0.85}}

test extremes-1.6 {negative values} -body {
    set pairs {a -1.5 b -0.5}
    list [extremes::lowest $pairs] [extremes::highest $pairs]
} -result {{a -1.5} {b -0.5}}

test extremes-1.7 {a single setting is both} -body {
    list [extremes::lowest {only 0.7}] [extremes::highest {only 0.7}]
} -result {{only 0.7} {only 0.7}}

# BAD INPUT
test extremes-1.8 {farthest from zero, negative value first} -body {
    extremes::farthest {low_bottom -0.9 high_top 0.4}
} -result {low_bottom -0.9}

test extremes-1.9 {farthest from zero, positive value last} -body {
    extremes::farthest {low_bottom -0.2 high_top 0.7}
} -result {high_top 0.7}

test extremes-1.10 {farthest from zero, equal sizes keep the first} -body {
    extremes::farthest {low_bottom -0.5 high_top 0.5}
} -result {low_bottom -0.5}

test extremes-2.1 {nothing to pick from} -body {
    extremes::lowest {}
} -returnCodes error -match glob -result {*setting and value pairs*}

test extremes-2.2 {a value without its setting} -body {
    extremes::highest {a 0.7 0.8}
} -returnCodes error -match glob -result {*setting and value pairs*}

test extremes-2.3 {a figure that is not a number} -body {
    extremes::lowest {a 0.7 b failed}
} -returnCodes error -match glob -result {*figure of b must be a number*}

test extremes-2.4 {a setting given twice} -body {
    extremes::lowest {a 0.7 a 0.8}
} -returnCodes error -match glob -result {*given twice*}

# COMMAND LINE
test extremes-3.1 {command line, both orders} -body {
    set script [file join $root measure extremes.tcl]
    list [exec [info nameofexecutable] $script q low=0.61 high=0.79] \
        [exec [info nameofexecutable] $script q low=0.79 high=0.61]
} -result [list \
    "q_min = 0.61\nq_max = 0.79\nq_min from low\nq_max from high" \
    "q_min = 0.61\nq_max = 0.79\nq_min from high\nq_max from low"]

test extremes-3.2 {command line refuses a missing figure and prints none} -body {
    catch {exec [info nameofexecutable] [file join $root measure extremes.tcl] q low=0.61 high=} output
    set output
} -match glob -result {error: extremes.tcl: the figure of high must be a number*}

cleanupTests
