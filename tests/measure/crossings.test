package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root measure crossings.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_crossings_[pid]]

# RUN FOLDERS
# Laid out as signoff sim leaves them, SPEC/BENCH/CORNER/run.log and post.log, or
# command.log for a command bench.
proc run {spec bench corner name text} {
    set path [file join $::folder $spec $bench $corner]
    file mkdir $path
    set channel [open [file join $path $name] w]
    puts -nonewline $channel $text
    close $channel
}

run main noise cold run.log "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nfc_hz = 1.5e4 at= 3\n"
run main noise cold post.log "noise_pa = 633.0\ndr_db = 47.0\nlargest contributors\n  xdr 146.0\n"
run main noise hot run.log "fc_hz = 1.6e4\n"
run main noise hot post.log "noise_pa = 623.0\ndr_db = 47.1\n"
run main thd cold run.log "iin_dc_mv   =  6.300000e+02\n"
run main thd hot run.log "iin_dc_mv   =  5.100000e+02\n"
run extra start cold run.log "settle_us = 12.5\n"
run extra start hot run.log "settle_us = 9.5\n"
run extra wake cold command.log "pre_cycles = 33\nsettle_us = 68.4\n"
run extra wake hot command.log "pre_cycles = 33\nsettle_us = 56.6\n"

proc cell {lines row column} {
    foreach line $lines {
        if {[lindex $line 0] eq $row} {
            return [lindex $line $column]
        }
    }
    error "no row $row"
}

# KNOWN ANSWERS
test crossings-1.1 {figures from the deck and the script, other lines left alone} -body {
    crossings::figures [file join $folder main noise cold]
} -result {fc_hz 15000.0 noise_pa 633.0 dr_db 47.0}

test crossings-1.2 {a table over two folders, corners in the order given} -body {
    lassign [crossings::summary {hot cold} {noise thd start} \
        [list [file join $folder main] [file join $folder extra]]] lines missing
    list [lindex $lines 0 1] [cell $lines noise.dr_db 1] [cell $lines noise.dr_db 2] \
        [cell $lines thd.iin_dc_mv 2] [cell $lines start.settle_us 1] $missing
} -result {hot 47.1 47 630 9.5 {}}

test crossings-1.3 {figures of a command bench from its command log} -body {
    lassign [crossings::summary {cold hot} {wake} [list [file join $folder extra]]] lines missing
    list [cell $lines wake.settle_us 1] [cell $lines wake.pre_cycles 2] $missing
} -result {68.4 33 {}}

# GAPS
test crossings-2.1 {a bench that did not run at a corner} -body {
    lassign [crossings::summary {cold hot} {noise start} [list [file join $folder main]]] lines missing
    set missing
} -result {{start at cold printed no figure} {start at hot printed no figure}}

test crossings-2.2 {a figure printed at one corner only} -setup {
    run gap thd cold run.log "iin_dc_mv = 630\nshunt_na = 63\n"
    run gap thd hot run.log "iin_dc_mv = 510\n"
} -body {
    lassign [crossings::summary {cold hot} {thd} [list [file join $folder gap]]] lines missing
    list [cell $lines thd.shunt_na 2] $missing
} -result {missing {{thd.shunt_na at hot is missing}}}

test crossings-2.3 {a garbled figure} -setup {
    run garbled thd cold run.log "iin_dc_mv = nan\n"
} -body {
    crossings::summary {cold} {thd} [list [file join $folder garbled]]
} -returnCodes error -match glob -result {*iin_dc_mv is not a number (nan)}

test crossings-2.4 {a figure printed twice} -setup {
    run twice thd cold run.log "iin_dc_mv = 630\niin_dc_mv = 631\n"
} -body {
    crossings::summary {cold} {thd} [list [file join $folder twice]]
} -returnCodes error -match glob -result {*iin_dc_mv is printed twice}

# COMMAND LINE
test crossings-3.1 {a gap prints the table and fails} -body {
    set script [file join $root measure crossings.tcl]
    set code [catch {exec [info nameofexecutable] $script cold,hot noise,start [file join $folder main]} output]
    list $code [string match {*start at cold printed no figure*} $output] [string match {figure*noise.noise_pa*} $output]
} -result {1 1 1}

test crossings-3.2 {no gap, no error} -body {
    exec [info nameofexecutable] [file join $root measure crossings.tcl] cold,hot noise [file join $folder main]
} -match glob -result {figure*cold*hot*noise.dr_db*47*47.1}

file delete -force $folder
cleanupTests
