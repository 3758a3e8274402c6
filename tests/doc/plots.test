package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root doc plots.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] doc_plots_[pid]]
file mkdir $folder

proc put {name text} {
    set path [file join $::folder $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set limits [put limits.toml {kind = "models"

[[spec]]
name = "low_range_lowest_code"
figure = "tune.fc_low_min_khz"
max = 2.0

[[spec]]
name = "low_range_top_code"
figure = "tune.fc_low_max_khz"
min = 8.0

[[spec]]
name = "twice"
max = 1

[[spec]]
name = "twice"
max = 2
}]

# RUN FIGURES
test plots-1.1 {figures of a run log, in any order} -body {
    set path [put post.log "fc_low_1_khz = 1.5\nq = 0.7\nfc_low_0_khz = 1.14\n"]
    plots::figures $path {fc_low_0_khz fc_low_1_khz}
} -result {fc_low_0_khz 1.14 fc_low_1_khz 1.5}

test plots-1.2 {a missing figure fails} -body {
    plots::figures [put post.log "fc_low_0_khz = 1.14\n"] {fc_low_0_khz fc_low_1_khz}
} -returnCodes error -match glob -result {*0 lines of fc_low_1_khz, one expected}

test plots-1.3 {a figure printed twice fails} -body {
    plots::figures [put post.log "dr_db = 51.6\ndr_db = 50.9\n"] {dr_db}
} -returnCodes error -match glob -result {*2 lines of dr_db, one expected}

test plots-1.4 {a garbled figure fails} -body {
    plots::figures [put post.log "dr_db = nan\n"] {dr_db}
} -returnCodes error -match glob -result {dr_db in * must be a number*}

test plots-1.5 {a missing log fails} -body {
    plots::figures [file join $folder absent.log] {dr_db}
} -returnCodes error -match glob -result {*absent.log: no such file}

# LIMITS
test plots-2.1 {each bound of its own row} -body {
    list [plots::limit $limits low_range_lowest_code max] [plots::limit $limits low_range_top_code min]
} -result {2.0 8.0}

test plots-2.2 {a bound that the row does not set fails} -body {
    plots::limit $limits low_range_lowest_code min
} -returnCodes error -match glob -result {*row low_range_lowest_code has no min}

test plots-2.3 {a missing row fails} -body {
    plots::limit $limits high_range_top_code min
} -returnCodes error -match glob -result {*0 rows named high_range_top_code, one expected}

test plots-2.4 {a row given twice fails} -body {
    plots::limit $limits twice max
} -returnCodes error -match glob -result {*2 rows named twice, one expected}

# DECK PARAMETERS
test plots-3.1 {fixed codes from the settings} -body {
    plots::codes [put settings.sp "* FIXED CODES\n.param code16k = 9\n.param code4k = 8\n"]
} -result {code16k 9 code4k 8}

test plots-3.2 {a settings file without a code fails} -body {
    plots::codes [put settings.sp ".param code16k = 9\n"]
} -returnCodes error -match glob -result {*no .param code4k}

test plots-3.3 {a time with its scale suffix} -body {
    set deck [put deck.sp "title\n.param wake_at = 5u\n.param late = 2.5m\n.param plain = 3e-6\n"]
    lmap name {wake_at late plain} {format %.6g [plots::seconds $deck $name]}
} -result {5e-06 0.0025 3e-06}

test plots-3.4 {a wake deck's code through the fixed codes} -body {
    plots::code_of [put wake.sp "title\n.param code = {code4k}\n.param high = 0\n"]
} -result [dict get [plots::codes [file join $root benches settings.sp]] code4k]

# CORE NETLIST
test plots-4.1 {a plf_core with wiring capacitors is the extracted core} -body {
    put run_layout/cells.spice "* The cells of bench tune\n.subckt plf_core vdda vss\nXm0 a b\nCw0 vdda vss 1.2e-15\n.ends\n"
    plots::core [file join $folder run_layout]
} -result {extracted core}

test plots-4.2 {the schematic's plf_core, ahead of a cell that has wiring capacitors} -body {
    set text [plots::text [file join $root cells plf_core.sp]]
    put run_schematic/cells.spice "* The cells of bench tune\n$text\n.subckt plf_vc a b\nCw0 a b 1f\n.ends\n"
    plots::core [file join $folder run_schematic]
} -result {schematic core}

test plots-4.3 {a netlist without plf_core fails} -body {
    put run_none/cells.spice "* The cells of bench tune\n.subckt plf_vc a b\n.ends\n"
    plots::core [file join $folder run_none]
} -returnCodes error -match glob -result {*cells.spice: no plf_core}

# RESPONSE ROWS
# A second-order low-pass of fc 16 kHz and Q 0.7: 0 dB and 0 degrees low, Q in dB and -90
# degrees at fc.
test plots-5.1 {gain in dB and phase of a known response} -body {
    set frequency {}
    set real {}
    set imaginary {}
    foreach f {10.0 16000.0 64000.0} {
        set x [expr {$f / 16000.0}]
        set a [expr {1 - $x * $x}]
        set b [expr {$x / 0.7}]
        lappend frequency $f
        lappend real [expr {$a / ($a * $a + $b * $b)}]
        lappend imaginary [expr {-$b / ($a * $a + $b * $b)}]
    }
    vectors::write [file join $folder lowpass.txt] {frequency h h} [list $frequency $real $imaginary]
    set rows [plots::response_rows [response::read [file join $folder lowpass.txt]]]
    lassign [lindex $rows 0] -> low_db low_phase
    lassign [lindex $rows 1] -> fc_db fc_phase
    lassign [lindex $rows 2] -> high_db high_phase
    list [expr {abs($low_db) < 1e-3}] [expr {abs($low_phase) < 0.1}] \
        [expr {abs($fc_db - 20 * log10(0.7)) < 1e-6}] [expr {abs($fc_phase + 90) < 1e-6}] \
        [expr {$high_db < -20 && $high_phase < -150}]
} -result {1 1 1 1 1}

file delete -force $folder
cleanupTests
