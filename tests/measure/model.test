package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root measure model.tcl]

set cases [file join $root tests cases]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_model_[pid]]
file mkdir $folder

# Copies a case file into the folder under the name that model::command reads.
proc place {case name} {
    global cases folder
    file copy -force [file join $cases $case] [file join $folder $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# KNOWN ANSWER
test model-1.1 {analytic responses at 10 and 10.4 kHz give -3.846%} -body {
    lassign [lindex [model::errors {a 10000.0 10400.0}] 1] error
    format %.3f $error
} -result -3.846

test model-1.2 {the command reads both records and prints the worst} -setup {
    place model_response_10k.dat model_high_16k.txt
    place model_response_10k4.dat tune_high_16k.txt
} -body {
    set lines [model::command $folder high_16k]
    regexp -line {^fc_error_pct = (\S+)$} [join $lines \n] -> error
    list [near $error 3.846 0.002] [lindex $lines end] [llength $lines]
} -result {1 {fc_error_pct from high_16k} 4}

test model-1.3 {equal responses give no error} -setup {
    place model_response_10k.dat model_low_min.txt
    place model_response_10k.dat tune_low_min.txt
} -body {
    lindex [model::command $folder low_min] end-1
} -result {fc_error_pct = 0}

test model-1.4 {the table holds one row a setting with both fc} -body {
    lrange [model::table {low_min 1141.0 1150.0 high_max 40850.0 40000.0}] 1 end
} -result [list \
    [format "%-10s %12.4f %16.4f %9.3f" low_min 1.141 1.15 [expr {100 * (1141.0 / 1150.0 - 1)}]] \
    [format "%-10s %12.4f %16.4f %9.3f" high_max 40.85 40.0 [expr {100 * (40850.0 / 40000.0 - 1)}]]]

# WORST OF UNEQUAL ERRORS, BOTH ORDERS
test model-2.1 {the larger positive error first} -body {
    lassign [model::worst {high_max 10400.0 10000.0 low_min 10100.0 10000.0}] setting error
    list $setting [format %.3f $error]
} -result {high_max 4.000}

test model-2.2 {the larger positive error last} -body {
    lassign [model::worst {low_min 10100.0 10000.0 high_max 10400.0 10000.0}] setting error
    list $setting [format %.3f $error]
} -result {high_max 4.000}

test model-2.3 {a negative error larger than the positive one, first} -body {
    lassign [model::worst {low_4k 9500.0 10000.0 high_16k 10300.0 10000.0}] setting error
    list $setting [format %.3f $error]
} -result {low_4k 5.000}

test model-2.4 {a negative error larger than the positive one, last} -body {
    lassign [model::worst {high_16k 10300.0 10000.0 low_4k 9500.0 10000.0}] setting error
    list $setting [format %.3f $error]
} -result {low_4k 5.000}

test model-2.5 {the worst of six settings read from records} -setup {
    foreach setting {low_min low_max low_4k high_min high_max high_16k} {
        place model_response_10k.dat model_$setting.txt
        place model_response_10k.dat tune_$setting.txt
    }
    place model_response_9k9.dat tune_low_4k.txt
    place model_response_10k4.dat tune_high_max.txt
} -body {
    set lines [model::command $folder low_min low_max low_4k high_min high_max high_16k]
    regexp -line {^fc_error_pct = (\S+)$} [join $lines \n] -> error
    list [llength $lines] [near $error 3.846 0.002] [lindex $lines end]
} -result {9 1 {fc_error_pct from high_max}}

# MISSING OR GARBLED INPUT
test model-3.1 {a missing transistor record fails} -setup {
    place model_response_10k.dat model_high_min.txt
    file delete -force [file join $folder tune_high_min.txt]
} -body {
    model::command $folder high_min
} -returnCodes error -match glob -result {*tune_high_min.txt: no such file}

test model-3.2 {a missing model record fails} -setup {
    file delete -force [file join $folder model_high_min.txt]
    place model_response_10k.dat tune_high_min.txt
} -body {
    model::command $folder high_min
} -returnCodes error -match glob -result {*model_high_min.txt: no such file}

test model-3.3 {a garbled record fails} -setup {
    place garbled_ac_truncated_row.dat model_high_min.txt
    place model_response_10k.dat tune_high_min.txt
} -body {
    model::command $folder high_min
} -returnCodes error -match glob -result {*model_high_min.txt line *}

test model-3.4 {an fc that is not a number fails} -body {
    model::worst {low_min failed 10000.0}
} -returnCodes error -match glob -result {*fc at low_min must be a number*}

test model-3.5 {an fc of zero fails} -body {
    model::worst {low_min 10000.0 0}
} -returnCodes error -match glob -result {*fc at low_min must be above zero*}

test model-3.6 {a setting given twice fails} -body {
    model::worst {low_min 10000.0 10100.0 low_min 10000.0 10200.0}
} -returnCodes error -result {setting low_min is given twice}

test model-3.7 {an incomplete triple fails} -body {
    model::worst {low_min 10000.0}
} -returnCodes error -match glob -result {expected setting, model fc and transistor fc triples*}

test model-3.8 {no setting fails} -body {
    model::command $folder
} -returnCodes error -match glob -result {usage:*}

file delete -force $folder
cleanupTests
