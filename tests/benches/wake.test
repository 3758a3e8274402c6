package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root benches wake.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bench_wake_[pid]]
file mkdir $folder

proc write {name text} {
    global folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

# CODE AND RANGE
test wake-setting-1 {the code and range lines are taken in that order} -body {
    wake::setting [write high.sp "title\n.param high = 1\n.param count = 32\n.param code = {code16k}\n"]
} -result {{.param code = {code16k}} {.param high = 1}}

test wake-setting-2 {a deck without a range line fails} -body {
    wake::setting [write norange.sp "title\n.param code = 9\n.param count = 32\n"]
} -returnCodes error -match glob -result {*found 1 and 0}

test wake-setting-3 {a deck with two code lines fails} -body {
    wake::setting [write twocodes.sp "title\n.param code = 9\n.param code = 7\n.param high = 0\n"]
} -returnCodes error -match glob -result {*found 2 and 1}

test wake-setting-4 {a missing deck fails} -body {
    wake::setting [file join $folder absent.sp]
} -returnCodes error -match glob -result {*no such file*}

# COMPOSED DECK
test wake-compose-1 {title first, then header and netlist, with ROOT replaced} -setup {
    set env(SIGNOFF_HEADER) /corner/header.spice
    set env(SIGNOFF_NETLIST) /corner/cells.spice
} -body {
    set source [write source.sp "bench title\n.include \$ROOT/benches/fixture.sp\n.end\n"]
    wake::compose $source [file join $folder composed.sp]
    lines [file join $folder composed.sp]
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -result [list {bench title} {.include /corner/header.spice} {.include /corner/cells.spice} \
    ".include $root/benches/fixture.sp" .end]

test wake-compose-2 {without the corner's header it fails} -setup {
    unset -nocomplain env(SIGNOFF_HEADER)
    set env(SIGNOFF_NETLIST) /corner/cells.spice
} -body {
    wake::compose [write source.sp "bench title\n.end\n"] [file join $folder composed.sp]
} -cleanup {
    unset env(SIGNOFF_NETLIST)
} -returnCodes error -result {SIGNOFF_HEADER is not set}

test wake-run-1 {without a run folder it fails} -setup {
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    wake::run wake_high
} -returnCodes error -result {SIGNOFF_DIR is not set}

# SIMULATION
test wake-simulate-1 {a clean operating point passes} -body {
    set here [pwd]
    cd $folder
    write divider.sp "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    try {wake::simulate $folder divider.sp} finally {cd $here}
} -result {}

test wake-simulate-2 {an error that ngspice carries on past fails} -body {
    set here [pwd]
    cd $folder
    write broken.sp "broken\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nmeas op absent find v(nowhere)\n.endc\n.end\n"
    try {wake::simulate $folder broken.sp} finally {cd $here}
} -returnCodes error -match glob -result {ngspice reported*}

file delete -force $folder
cleanupTests
