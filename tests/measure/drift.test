package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root measure drift.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_drift_[pid]]
file mkdir $folder

# SYNTHETIC RESPONSES
# Second-order low-pass swept as the drift bench sweeps, 40 points a decade from 100 Hz.
proc lowpass {path fc quality} {
    set frequency {}
    set real {}
    set imaginary {}
    for {set k 0} {$k <= 144} {incr k} {
        set f [expr {100.0 * 10 ** ($k / 40.0)}]
        set x [expr {$f / $fc}]
        set a [expr {1 - $x * $x}]
        set b [expr {$x / $quality}]
        lappend frequency $f
        lappend real [expr {$a / ($a * $a + $b * $b)}]
        lappend imaginary [expr {-$b / ($a * $a + $b * $b)}]
    }
    vectors::write $path {frequency h h} [list $frequency $real $imaginary]
}

proc run_log {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc run {name fc16 fc4} {
    run_log $name "fc_16k_khz = $fc16\nfc_4k_khz = $fc4\n"
}

proc within {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    error "no $name"
}

# BENCH FIGURES
test drift-1.1 {fc of both codes from the bench's responses, within 0.5%} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [file join $folder post]
    file mkdir $env(SIGNOFF_DIR)
    lowpass [file join $env(SIGNOFF_DIR) drift_16k.txt] 16200 0.72
    lowpass [file join $env(SIGNOFF_DIR) drift_4k.txt] 3900 0.70
} -body {
    set lines [drift::post]
    list [llength $lines] [within [figure $lines fc_16k_khz] 16.2 0.005] \
        [within [figure $lines fc_4k_khz] 3.9 0.005]
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result {2 1 1}

test drift-1.2 {the two codes' files are not exchanged} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [file join $folder post_order]
    file mkdir $env(SIGNOFF_DIR)
    lowpass [file join $env(SIGNOFF_DIR) drift_16k.txt] 3900 0.72
    lowpass [file join $env(SIGNOFF_DIR) drift_4k.txt] 16200 0.70
} -body {
    set lines [drift::post]
    list [within [figure $lines fc_16k_khz] 3.9 0.005] [within [figure $lines fc_4k_khz] 16.2 0.005]
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result {1 1}

test drift-1.3 {a missing response fails} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [file join $folder post_missing]
    file mkdir $env(SIGNOFF_DIR)
    lowpass [file join $env(SIGNOFF_DIR) drift_16k.txt] 16200 0.72
} -body {
    drift::post
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -returnCodes error -match glob -result {*drift_4k.txt: no such file}

test drift-1.4 {a truncated response fails} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [file join $folder post_garbled]
    file mkdir $env(SIGNOFF_DIR)
    lowpass [file join $env(SIGNOFF_DIR) drift_16k.txt] 16200 0.72
    file copy -force [file join $root tests cases garbled_ac_truncated_row.dat] \
        [file join $env(SIGNOFF_DIR) drift_4k.txt]
} -body {
    drift::post
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -returnCodes error -match glob -result {*drift_4k.txt line*not a number*}

test drift-1.5 {no run folder} -setup {
    set saved [array get env SIGNOFF_DIR]
    catch {unset env(SIGNOFF_DIR)}
} -body {
    drift::post
} -cleanup {
    array set env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set}

# REFERENCE AT 27 C
test drift-2.1 {27 C lies 17/25 of the way from 10 to 35 C} -body {
    drift::reference {-40 10 35 85} {80.0 100.0 125.0 150.0}
} -result 117.0

test drift-2.2 {the temperatures may come in any order} -body {
    drift::reference {85 35 -40 10} {150.0 125.0 80.0 100.0}
} -result 117.0

test drift-2.3 {a run at 27 C is its own reference} -body {
    drift::reference {-40 27 85} {80.0 111.0 150.0}
} -result 111.0

test drift-2.4 {temperatures that stop short of 27 C} -body {
    drift::reference {-40 -15 10} {80.0 90.0 100.0}
} -returnCodes error -match glob -result {*do not reach 27.0 C*}

test drift-2.5 {a temperature given twice} -body {
    drift::reference {-40 10 10 85} {80.0 100.0 101.0 150.0}
} -returnCodes error -match glob -result {*temperature 10 C is given twice*}

# TABLE
# fc_16k runs 15.0, 16.0, 16.5, 17.0 kHz, so 16.34 at 27 C; fc_4k falls with temperature.
set cold [run cold.log 15.0 4.2]
set middle_low [run middle_low.log 16.0 4.0]
set middle_high [run middle_high.log 16.5 3.95]
set hot [run hot.log 17.0 3.6]

test drift-3.1 {known answer at 27 C and at -40 C} -body {
    set lines [drift::table [list -40 $cold 10 $middle_low 35 $middle_high 85 $hot]]
    list [figure $lines fc_16k_27c_khz] [format %.3f [figure $lines drift_16k_worst_pct]] \
        [figure $lines fc_4k_27c_khz]
} -result {16.34 -8.201 3.966}

test drift-3.2 {worst drift, largest at cold and given first} -body {
    set lines [drift::table [list -40 $cold 10 $middle_low 35 $middle_high 85 $hot]]
    lsearch -inline $lines {drift_16k_worst_pct at *}
} -result {drift_16k_worst_pct at -40C}

test drift-3.3 {worst drift, largest at hot and given last} -body {
    set lines [drift::table [list -40 $cold 10 $middle_low 35 $middle_high 85 $hot]]
    list [lsearch -inline $lines {drift_4k_worst_pct at *}] [format %.2f [figure $lines drift_4k_worst_pct]]
} -result {{drift_4k_worst_pct at 85C} -9.23}

test drift-3.4 {the same worst whatever the order of the runs} -body {
    set lines [drift::table [list 85 $hot 35 $middle_high 10 $middle_low -40 $cold]]
    list [lsearch -inline $lines {drift_16k_worst_pct at *}] [lsearch -inline $lines {drift_4k_worst_pct at *}]
} -result {{drift_16k_worst_pct at -40C} {drift_4k_worst_pct at 85C}}

test drift-3.5 {a positive worst keeps its sign} -body {
    set high_hot [run high_hot.log 19.0 3.9]
    set lines [drift::table [list -40 $cold 10 $middle_low 35 $middle_high 85 $high_hot]]
    list [lsearch -inline $lines {drift_16k_worst_pct at *}] [format %.2f [figure $lines drift_16k_worst_pct]]
} -result {{drift_16k_worst_pct at 85C} 16.28}

test drift-3.6 {span from the lowest to the highest drift} -body {
    set lines [drift::table [list -40 $cold 10 $middle_low 35 $middle_high 85 $hot]]
    format %.3f [figure $lines drift_16k_span_pct]
} -result 12.240

test drift-3.7 {rows in rising temperature} -body {
    set lines [drift::table [list 85 $hot -40 $cold 35 $middle_high 10 $middle_low]]
    lmap line [lrange $lines 1 4] {lindex $line 0}
} -result {-40 10 35 85}

# BAD RUNS
test drift-4.1 {a missing run} -body {
    drift::table [list -40 $cold 10 [file join $folder absent.log] 35 $middle_high]
} -returnCodes error -match glob -result {*absent.log: no such file}

test drift-4.2 {a run without one figure} -body {
    set damaged [run_log no_4k.log "fc_16k_khz = 16.0\n"]
    drift::table [list -40 $cold 10 $damaged 35 $middle_high]
} -returnCodes error -match glob -result {*no_4k.log: 0 lines of fc_4k_khz, one expected}

test drift-4.3 {a run with a figure twice} -body {
    set damaged [run_log twice.log "fc_16k_khz = 16.0\nfc_4k_khz = 4.0\nfc_16k_khz = 16.1\n"]
    drift::table [list -40 $cold 10 $damaged 35 $middle_high]
} -returnCodes error -match glob -result {*twice.log: 2 lines of fc_16k_khz, one expected}

test drift-4.4 {a figure that is not a number} -body {
    set damaged [run_log nan.log "fc_16k_khz = nan\nfc_4k_khz = 4.0\n"]
    drift::table [list -40 $cold 10 $damaged 35 $middle_high]
} -returnCodes error -match glob -result {*fc_16k_khz in *nan.log must be a number*}

test drift-4.5 {a figure of zero} -body {
    set damaged [run_log zero.log "fc_16k_khz = 0\nfc_4k_khz = 4.0\n"]
    drift::table [list -40 $cold 10 $damaged 35 $middle_high]
} -returnCodes error -match glob -result {*must be above zero*}

test drift-4.6 {one run alone} -body {
    drift::table [list 27 $cold]
} -returnCodes error -match glob -result {expected at least two*}

test drift-4.7 {a temperature that is not a number} -body {
    drift::table [list cold $cold 35 $middle_high]
} -returnCodes error -match glob -result {*temperature of *must be a number*}

# COMMAND LINE
test drift-5.1 {the table from the command line} -body {
    set output [exec [info nameofexecutable] [file join $root measure drift.tcl] table \
        -40 $cold 10 $middle_low 35 $middle_high 85 $hot]
    list [llength [split $output \n]] [figure [split $output \n] fc_16k_27c_khz]
} -result {13 16.34}

test drift-5.2 {a bad run prints no figure} -body {
    catch {exec [info nameofexecutable] [file join $root measure drift.tcl] table \
        -40 $cold 10 [file join $folder absent.log]} output
    set output
} -match glob -result {error: drift.tcl: *absent.log: no such file*}

file delete -force $folder
cleanupTests
