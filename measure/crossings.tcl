source [file join [file dirname [file normalize [info script]]] vectors.tcl]

namespace eval crossings {}

# FIGURES OF ONE RUN
# A run's folder holds the deck's log and, for a bench with a script, the script's log, or
# for a command bench the command's log.
# Figures are lines of the form "name = number", which a measure may follow with its
# "from=" or "at=" fields. Anything else is left alone.
proc crossings::figures {folder} {
    set result {}
    foreach name {run.log post.log command.log} {
        set path [file join $folder $name]
        if {![file isfile $path]} {
            continue
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        foreach {line figure value} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s+[a-z]+=\s*\S+)*\s*$} $text] {
            if {![regexp $vectors::number $value]} {
                error "$path: $figure is not a number ($value)"
            }
            if {[dict exists $result $figure]} {
                error "$path: $figure is printed twice"
            }
            dict set result $figure [scan $value %lf]
        }
    }
    return $result
}

# SUMMARY
# Every bench must have printed figures at every corner. A bench that printed a figure at
# one corner and not at another leaves a gap, which is listed and fails the summary.
proc crossings::summary {corners benches folders} {
    set table {}
    set missing {}
    foreach bench $benches {
        foreach corner $corners {
            set found {}
            foreach folder $folders {
                set run [file join $folder $bench $corner]
                if {[file isdirectory $run]} {
                    lappend found $run
                }
            }
            if {[llength $found] > 1} {
                error "$bench at $corner ran in more than one folder ([join $found {, }])"
            }
            set figures {}
            if {[llength $found]} {
                set figures [figures [lindex $found 0]]
            }
            if {![dict size $figures]} {
                lappend missing "$bench at $corner printed no figure"
            }
            dict for {figure value} $figures {
                dict set table $bench.$figure $corner $value
            }
        }
    }

    set lines [list [format "%-40s" figure][join [lmap corner $corners {format " %20s" $corner}] ""]]
    foreach row [dict keys $table] {
        set line [format "%-40s" $row]
        foreach corner $corners {
            if {[dict exists $table $row $corner]} {
                append line [format " %20.5g" [dict get $table $row $corner]]
            } else {
                append line [format " %20s" missing]
                lappend missing "$row at $corner is missing"
            }
        }
        lappend lines $line
    }
    return [list $lines $missing]
}

# COMMAND LINE
# The table is printed whole even with gaps, then each gap goes to stderr and the exit
# status is 1.
proc crossings::command {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: tclsh crossings.tcl CORNER,CORNER,... BENCH,BENCH,... SPEC_FOLDER ?SPEC_FOLDER ...?"
    }
    set folders [lassign $arguments corners benches]
    set corners [split $corners ,]
    set benches [split $benches ,]
    foreach list [list $corners $benches] {
        if {"" in $list} {
            error "empty name in \"[join $list ,]\""
        }
    }
    return [summary $corners $benches $folders]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::command $::argv} result]} {
        puts stderr "error: crossings.tcl: $result"
        exit 1
    }
    lassign $result lines missing
    puts [join $lines \n]
    foreach gap $missing {
        puts stderr "error: crossings.tcl: $gap"
    }
    exit [expr {[llength $missing] > 0}]
}
