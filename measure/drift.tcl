source [file join [file dirname [file normalize [info script]]] response.tcl]
source [file join [file dirname [file normalize [info script]]] extremes.tcl]

namespace eval drift {
    variable codes {16k 4k}
    variable reference_temperature 27.0
}

# BENCH FIGURES
# Run as the drift bench's post, in the run's folder.
proc drift::post {} {
    variable codes
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set lines {}
    foreach code $codes {
        set response [response::read [file join $::env(SIGNOFF_DIR) drift_$code.txt]]
        lappend lines [vectors::figure fc_${code}_khz [expr {[response::natural_frequency $response] / 1e3}]]
    }
    return $lines
}

# READING A RUN
# Each figure must appear exactly once, as "name = number".
proc drift::figures {path} {
    variable codes
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    foreach code $codes {
        set name fc_${code}_khz
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "$path: [expr {[llength $found] / 2}] lines of $name, one expected"
        }
        dict set result $code [vectors::positive [lindex $found 1] "$name in $path"]
    }
    return $result
}

# REFERENCE AT 27 C
# Linear between the two temperatures either side, or the figure itself if 27 C was run.
proc drift::reference {temperatures values} {
    variable reference_temperature
    set order [lsort -real -indices $temperatures]
    set scale [lmap index $order {lindex $temperatures $index}]
    set sorted [lmap index $order {lindex $values $index}]
    for {set k 1} {$k < [llength $scale]} {incr k} {
        if {[lindex $scale $k] == [lindex $scale $k-1]} {
            error "temperature [lindex $scale $k] C is given twice"
        }
    }
    if {[catch {vectors::interpolate $scale $sorted $reference_temperature} value]} {
        error "the temperatures ([join $scale {, }] C) do not reach $reference_temperature C"
    }
    return $value
}

# TABLE
# Takes temperature and run pairs. The worst drift is the largest in size, with its sign.
proc drift::table {pairs} {
    variable codes
    if {[llength $pairs] < 4 || [llength $pairs] % 2} {
        error "expected at least two temperature and run pairs, got \"$pairs\""
    }
    set temperatures {}
    set runs {}
    foreach {temperature path} $pairs {
        lappend temperatures [vectors::number $temperature "the temperature of $path"]
        lappend runs [figures $path]
    }

    set lines [list [format "%14s %12s %12s %12s %12s" temperature_c fc_16k_khz drift_16k_pct fc_4k_khz drift_4k_pct]]
    set drifts {}
    foreach code $codes {
        set values [lmap run $runs {dict get $run $code}]
        dict set references $code [reference $temperatures $values]
    }
    set order [lsort -real -indices $temperatures]
    foreach index $order {
        set temperature [lindex $temperatures $index]
        set row [format "%14g" $temperature]
        foreach code $codes {
            set fc [dict get [lindex $runs $index] $code]
            set drift [expr {100 * ($fc / [dict get $references $code] - 1)}]
            dict lappend drifts $code $temperature $drift
            append row [format " %12.4g %12.2f" $fc $drift]
        }
        lappend lines $row
    }

    foreach code $codes {
        set sizes {}
        set signed {}
        foreach {temperature drift} [dict get $drifts $code] {
            set label [format %gC $temperature]
            lappend sizes $label [expr {abs($drift)}]
            dict set signed $label $drift
        }
        lassign [extremes::highest $sizes] where
        set values [dict values $signed]
        set span [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
        lappend lines \
            [vectors::figure fc_${code}_27c_khz [dict get $references $code]] \
            [vectors::figure drift_${code}_worst_pct [dict get $signed $where]] \
            "drift_${code}_worst_pct at $where" \
            [vectors::figure drift_${code}_span_pct $span]
    }
    return $lines
}

# COMMAND LINE
proc drift::command {args} {
    set usage "usage: tclsh drift.tcl post | table TEMPERATURE RUN_LOG ?TEMPERATURE RUN_LOG ...?"
    set args [lassign $args action]
    switch -- $action {
        post {
            if {[llength $args]} {
                error $usage
            }
            return [post]
        }
        table {
            return [table $args]
        }
        default {
            error $usage
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vectors::main [info script] drift::command $::argv
}
