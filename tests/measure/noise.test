package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root measure noise.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_noise_[pid]]
file mkdir $folder

# SYNTHETIC DENSITIES
# Swept like a deck's .noise dec 10 from 1 Hz, so the band edges fall between points.
proc density {name shape {start 1.0} {stop 1e5}} {
    set frequency {}
    set values {}
    set count [expr {int(round(log10($stop / $start) * 10))}]
    for {set k 0} {$k <= $count} {incr k} {
        set f [expr {$start * 10 ** ($k / 10.0)}]
        lappend frequency $f
        lappend values [{*}$shape $f]
    }
    return [vectors::read [vectors::write [file join $::folder $name] {frequency onoise_spectrum} \
        [list $frequency $values]]]
}

set flat [density flat.dat {apply {f {expr {1e-12}}}}]

# Squared density rising linearly with frequency, which the trapezoid integrates exactly.
set rising [density rising.dat {apply {f {expr {1e-12 * sqrt(1 + $f / 1e3)}}}}]

# RMS NOISE
test noise-1.1 {flat 1 pA/sqrt(Hz) from 10 Hz to 10 kHz is 99.95 pA} -body {
    set rms [noise::integrate $flat 10 1e4]
    expr {abs($rms / 99.95e-12 - 1) < 0.001}
} -result 1

test noise-1.2 {band edges between points} -body {
    set rms [noise::integrate $rising 15 7.5e3]
    set exact [expr {1e-12 * sqrt((7.5e3 - 15) + (7.5e3 ** 2 - 15 ** 2) / 2e3)}]
    expr {abs($rms / $exact - 1) < 1e-9}
} -result 1

test noise-1.3 {dynamic range of 141 nA over the flat noise} -body {
    set decibels [noise::dynamic_range_db 141e-9 [noise::integrate $flat 10 1e4]]
    list [format %.2f $decibels] \
        [expr {abs($decibels - 20 * log10(141e-9 / 99.95e-12)) < 0.01}]
} -result {62.99 1}

# REFUSED BANDS AND DATA
test noise-2.1 {band above the data} -body {
    noise::integrate $flat 10 2e5
} -returnCodes error -match glob -result {*outside the data*}

test noise-2.2 {band below the data} -body {
    noise::integrate $flat 0.5 1e4
} -returnCodes error -match glob -result {*outside the data*}

test noise-2.3 {falling band} -body {
    noise::integrate $flat 1e4 10
} -returnCodes error -match glob -result {*band must rise*}

test noise-2.4 {negative density} -body {
    noise::integrate [density negative.dat {apply {f {expr {$f > 100 ? -1e-12 : 1e-12}}}}] 10 1e4
} -returnCodes error -match glob -result {*negative noise density*}

test noise-2.5 {no signal} -body {
    noise::dynamic_range_db 0 1e-10
} -returnCodes error -match glob -result {*above zero*}

# COMMAND LINE
test noise-3.1 {command line prints noise and dynamic range} -body {
    exec [info nameofexecutable] [file join $root measure noise.tcl] \
        [file join $folder flat.dat] 10 10000 1.41e-7
} -result "noise_pa = 99.95\ndr_db = 62.9887"

test noise-3.2 {command line refuses a file with an extra column} -body {
    set path [vectors::write [file join $folder wide.dat] {frequency a b} {{1 2} {1 1} {1 1}}]
    exec [info nameofexecutable] [file join $root measure noise.tcl] $path 1 2
} -returnCodes error -match glob -result {error: noise.tcl: *exactly 2 expected*}

# DEVICE SHARES
# A summary plot as ngspice prints it: a BSIM4 device in the core with flicker, channel and
# drain-resistor terms, one in the bias, a poly resistor, a bench resistor and a diode.
proc summary_text {{first 3e-12} {second 5e-12}} {
    set core "onoise_total.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8"
    set bias "onoise_total.m.xdut.xbias.xref_0.msky130_fd_pr__nfet_01v8"
    set lines [list "inoise_total = 1.0e-09" "inoise_total.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8 = 2e-12"]
    set total [expr {sqrt(($first ** 2 + 0.0144e-24 + 16e-24) + ($second ** 2 + 144e-24) + 4e-24 + 1e-24 + 0.25e-24)}]
    lappend lines "onoise_total = $total"
    lappend lines "$core = [expr {sqrt($first ** 2 + 16e-24 + 0.0144e-24)}]"
    lappend lines "$core.1overf = $first" "$core.id = 4e-12" "$core.rd = 0.12e-12" "$core.igs = 0.0"
    lappend lines "$bias = [expr {sqrt($second ** 2 + 144e-24)}]" "$bias.1overf = $second" "$bias.id = 12e-12"
    lappend lines "onoise_total_r.xdut.xbias.xres_0.x0.rbody = 2e-12"
    lappend lines "onoise_total_r.xdut.xbias.xres_0.x0.rbody_1overf = 0.0"
    lappend lines "onoise_total_r.xdut.xbias.xres_0.x0.rbody_thermal = 2e-12"
    lappend lines "onoise_total_rfront = 1e-12" "onoise_total_rfront_1overf = 0.0" "onoise_total_rfront_thermal = 1e-12"
    lappend lines "onoise_total_dclamp = 0.5e-12" "onoise_total_dclamp_id = 0.5e-12" "onoise_total_dclamp_rs = 0.0"
    return [join $lines \n]\n
}

proc summary_file {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc picoamperes {summary name} {
    set device [dict get $summary devices $name]
    return [lmap part {total flicker white} {format %.3f [expr {[dict get $device $part] * 1e12}]}]
}

test noise-4.1 {each device's flicker and white shares, by name and block} -body {
    set summary [noise::summary [summary_file summary.txt [summary_text]]]
    list [format %.4f [expr {[dict get $summary total] * 1e12}]] \
        [lsort [dict keys [dict get $summary devices]]] \
        [picoamperes $summary xcore.xm1] [picoamperes $summary xbias.xref_0] \
        [picoamperes $summary xbias.xres_0.x0.rbody] [picoamperes $summary rfront] \
        [picoamperes $summary dclamp] [dict get $summary devices xbias.xref_0 block] \
        [dict get $summary devices rfront block]
} -result {14.1161 {dclamp rfront xbias.xref_0 xbias.xres_0.x0.rbody xcore.xm1} {5.001 3.000 4.002} {13.000 5.000 12.000} {2.000 0.000 2.000} {1.000 0.000 1.000} {0.500 0.000 0.500} xbias bench}

test noise-4.2 {the listing sums the blocks and puts the largest device first} -body {
    set lines [noise::listing [noise::summary [summary_file summary.txt [summary_text]]] 2]
    list [lindex $lines 2] [lindex $lines 4] [lindex $lines 5] [lindex $lines 8] [lindex $lines 9] \
        [lindex $lines 10] [lindex $lines 11] [lindex $lines 12]
} -result [list \
    [format "  %-44s %8.1f %8.1f %8.1f" "all 5 devices" 14.1 5.8 12.9] \
    [format "  %-44s %8.1f %8.1f %8.1f" xbias 13.2 5.0 12.2] \
    [format "  %-44s %8.1f %8.1f %8.1f" xcore 5.0 3.0 4.0] \
    [format "  %-44s %8.1f %8.1f %8.1f" xbias.xref_0 13.0 5.0 12.0] \
    [format "  %-44s %8.1f %8.1f %8.1f" xcore.xm1 5.0 3.0 4.0] \
    [format "  %-44s %8.1f %8.1f %8.1f" "the other 3 devices" 2.3 0.0 2.3] \
    [format "  %-44s %8.1f %8.1f %8.1f" "  in xbias, 1" 2.0 0.0 2.0] \
    [format "  %-44s %8.1f %8.1f %8.1f" "  in bench, 2" 1.1 0.0 1.1]]

test noise-4.3 {a core device above the bias device comes first the other way round} -body {
    set summary [noise::summary [summary_file summary.txt [summary_text 14e-12 5e-12]]]
    set lines [noise::listing $summary 1]
    list [lindex [lindex $lines 8] 0] [lindex [lindex $lines 4] 0]
} -result {xcore.xm1 xcore}

test noise-4.4 {terminals name the devices of a block's subcircuit} -body {
    set netlist [summary_file cells.sp [join {
        ".subckt plf_filter vdda vss iin"
        "xcore vdda vss iin"
        "+ plf_core"
        ".ends"
        ".subckt plf_core vdda vss iin"
        "X54 c2 iin r vss sky130_fd_pr__nfet_01v8 w=34.4 l=4"
        "X7 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30"
        ".ends"
    } \n]]
    set terminals [noise::terminals [list $netlist]]
    set summary [dict create total 1e-12 devices [dict create xcore.x54 \
        [dict create block xcore total 1e-12 flicker 0.6e-12 white 0.8e-12 split 1]]]
    list $terminals [lindex [noise::listing $summary 1 $terminals] 6]
} -result [list {xcore.x54 {c2 iin r}} \
    [format "  %-44s %8.1f %8.1f %8.1f" "xcore.x54 (c2 iin r)" 1.0 0.6 0.8]]

test noise-4.5 {parallel units are listed as one, by name or by terminals} -body {
    proc unit {block total} {
        dict create block $block total $total flicker 0.0 white $total split 1
    }
    set devices [dict create xcore.xc1_0 [unit xcore 3e-12] xcore.xc1_1 [unit xcore 3e-12] \
        xcore.x54 [unit xcore 2e-12] xcore.x73 [unit xcore 2e-12] xcore.x9 [unit xcore 4e-12]]
    set summary [dict create total 6.7823e-12 devices $devices]
    set terminals [dict create xcore.x54 {c2 iin r} xcore.x73 {r iin c2} xcore.x9 {c2 iin b2}]
    lrange [noise::listing $summary 3 $terminals] 6 8
} -result [list \
    [format "  %-44s %8.1f %8.1f %8.1f" "xcore.xc1_0 x2" 4.2 0.0 4.2] \
    [format "  %-44s %8.1f %8.1f %8.1f" "xcore.x9 (c2 iin b2)" 4.0 0.0 4.0] \
    [format "  %-44s %8.1f %8.1f %8.1f" "xcore.x54 x2 (c2 iin r)" 2.8 0.0 2.8]]

# REFUSED SUMMARIES
test noise-5.1 {a missing summary fails} -body {
    noise::summary [file join $folder absent.txt]
} -returnCodes error -match glob -result {*absent.txt: no such file}

test noise-5.2 {a garbled value fails} -body {
    noise::summary [summary_file garbled.txt [string map {"id = 12e-12" "id = 12e-1x"} [summary_text]]]
} -returnCodes error -match glob -result {*must be a number*}

test noise-5.3 {a summary without its total fails} -body {
    noise::summary [summary_file untotalled.txt [regsub -line {^onoise_total = .*$} [summary_text] {}]]
} -returnCodes error -match glob -result {*no onoise_total}

test noise-5.4 {mechanisms that do not add to their device fail} -body {
    noise::summary [summary_file unequal.txt [string map {"id = 12e-12" "id = 11e-12"} [summary_text]]]
} -returnCodes error -match glob -result {*mechanisms of onoise_total.m.xdut.xbias.xref_0*}

test noise-5.5 {devices that do not add to the total fail} -body {
    noise::summary [summary_file short.txt [regsub -line -all {^onoise_total_rfront.*$} [summary_text] {}]]
} -returnCodes error -match glob -result {*devices add to*}

test noise-5.6 {a line cut short fails} -body {
    noise::summary [summary_file cut.txt "[summary_text]onoise_total_rfront_thermal =\n"]
} -returnCodes error -match glob -result {*not a noise value*}

test noise-5.7 {a summary with a total and no device fails} -body {
    noise::summary [summary_file empty.txt "onoise_total = 1e-12\n"]
} -returnCodes error -match glob -result {*no device contributions}

file delete -force $folder
cleanupTests
