source [file join [file dirname [file normalize [info script]]] response.tcl]
source [file join [file dirname [file normalize [info script]]] extremes.tcl]

namespace eval model {}

# ERRORS
# Takes setting, model fc and transistor fc triples and returns setting and error pairs, the
# error in percent of the transistors' fc.
proc model::errors {triples} {
    if {[llength $triples] == 0 || [llength $triples] % 3} {
        error "expected setting, model fc and transistor fc triples, got \"$triples\""
    }
    set pairs {}
    foreach {setting model transistors} $triples {
        if {[dict exists $pairs $setting]} {
            error "setting $setting is given twice"
        }
        set model [vectors::positive $model "the model's fc at $setting"]
        set transistors [vectors::positive $transistors "the transistors' fc at $setting"]
        lappend pairs $setting [expr {100.0 * ($model / $transistors - 1.0)}]
    }
    return $pairs
}

# The setting of the largest error of either sign, and that error as an absolute value.
proc model::worst {triples} {
    lassign [extremes::farthest [errors $triples]] setting error
    return [list $setting [expr {abs($error)}]]
}

# TABLE
proc model::table {triples} {
    set errors [errors $triples]
    set lines [list [format "%-10s %12s %16s %9s" setting "model kHz" "transistors kHz" "error %"]]
    foreach {setting model transistors} $triples {
        lappend lines [format "%-10s %12.4f %16.4f %9.3f" $setting [expr {$model / 1e3}] \
            [expr {$transistors / 1e3}] [dict get $errors $setting]]
    }
    return $lines
}

# COMMAND LINE
# FOLDER holds model_SETTING.txt, the model's response, and tune_SETTING.txt, the transistors'
# .ac, for each setting named. Prints the table, the worst error and its setting.
proc model::command {args} {
    if {[llength $args] < 2} {
        error "usage: tclsh model.tcl FOLDER SETTING ?SETTING ...?"
    }
    set settings [lassign $args folder]
    set triples {}
    foreach setting $settings {
        set model [response::natural_frequency [response::read [file join $folder model_$setting.txt]]]
        set transistors [response::natural_frequency [response::read [file join $folder tune_$setting.txt]]]
        lappend triples $setting $model $transistors
    }
    lassign [worst $triples] setting error
    return [concat [table $triples] [list [vectors::figure fc_error_pct $error] "fc_error_pct from $setting"]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vectors::main [info script] model::command $::argv
}
