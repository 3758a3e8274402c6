package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root benches model.tcl]

set cases [file join $root tests cases]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bench_model_[pid]]
file mkdir $folder

proc write {name text} {
    global folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# SETTINGS
test model-settings-1 {the fixed codes come from benches/settings.sp} -body {
    set text [wake::text [file join $root benches settings.sp]]
    regexp -line {^\.param code16k = ([0-9]+)} $text -> high
    regexp -line {^\.param code4k = ([0-9]+)} $text -> low
    expr {[model_bench::settings] eq [list low_min 0 0 low_max 0 31 low_4k 0 $low \
        high_min 1 0 high_max 1 31 high_16k 1 $high]}
} -result 1

test model-settings-2 {code sources for code 9 in the high range} -body {
    model_bench::code_sources 1 9 1.8
} -result {{alter vcode0 dc = 1.8} {alter vcode1 dc = 0.0} {alter vcode2 dc = 0.0} {alter vcode3 dc = 1.8} {alter vcode4 dc = 0.0} {alter vrange dc = 1.8}}

test model-settings-3 {a copy is the sum of its six switches} -body {
    set sum [model_bench::copy r]
    list [llength [split [string map {" + " |} $sum] |]] [string match {@m.xdut.xdac.xcopy_r_base_on.*} $sum]
} -result {6 1}

# NETLIST
test model-netlist-1 {every block with transistors passes} -setup {
    set saved $model_bench::blocks
    set model_bench::blocks {plf_vc plf_core}
    set env(SIGNOFF_NETLIST) [write cells.spice ".subckt plf_vc a b\nX1 a b a b sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n.subckt plf_core a b\nX2 a b a b sky130_fd_pr__pfet_01v8_lvt W=1 L=1\n.ends\n"]
} -body {
    model_bench::netlist
} -cleanup {
    set model_bench::blocks $saved
    unset env(SIGNOFF_NETLIST)
} -result {}

test model-netlist-2 {a block without transistors fails} -setup {
    set saved $model_bench::blocks
    set model_bench::blocks {plf_vc plf_core}
    set env(SIGNOFF_NETLIST) [write cells.spice ".subckt plf_vc a b\nX1 a b a b sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n.subckt plf_core a b\nE1 a 0 b 0 1\n.ends\n"]
} -body {
    model_bench::netlist
} -cleanup {
    set model_bench::blocks $saved
    unset env(SIGNOFF_NETLIST)
} -returnCodes error -match glob -result {*plf_core holds no transistor of the kit}

test model-netlist-3 {a missing block fails} -setup {
    set saved $model_bench::blocks
    set model_bench::blocks {plf_vc plf_dac}
    set env(SIGNOFF_NETLIST) [write cells.spice ".subckt plf_vc a b\nX1 a b a b sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n"]
} -body {
    model_bench::netlist
} -cleanup {
    set model_bench::blocks $saved
    unset env(SIGNOFF_NETLIST)
} -returnCodes error -match glob -result {*no subcircuit plf_dac}

# HEADER
test model-header-1 {the header of the slow corner passes} -setup {
    set env(SIGNOFF_HEADER) [write header.spice "* ss\n.include /kit/combined/corners/ss.spice\n.temp -40\n"]
} -body {
    model_bench::header ss
} -cleanup {
    unset env(SIGNOFF_HEADER)
} -result {}

test model-header-2 {a header without the process's models fails} -setup {
    set env(SIGNOFF_HEADER) [write header.spice "* tt\n.include /kit/combined/corners/tt.spice\n"]
} -body {
    model_bench::header ff
} -cleanup {
    unset env(SIGNOFF_HEADER)
} -returnCodes error -match glob -result {*no models of process ff}

test model-run-1 {without a run folder it fails} -setup {
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    model_bench::run
} -returnCodes error -result {SIGNOFF_DIR is not set}

# PARAMETERS
# Every code reads the same block results: a copy of 4 I of 40 nA, so I = 10 nA, an analytic
# core response at 10 kHz and Q 0.72, a precharge state of 41 nA, 396 nA into the mirror and
# 392 nA out. The copies start as a first-order step of 1 us from the wake at 2 us, so they
# enter the 2% band ln 50 = 3.91 us after it, and the mirror's phase is that of one pole at
# 800 kHz.
set filter {i_core 2.4e-07 i_aux 1.0e-07 i_input 3.96e-07 i_state -3.96e-07 i_out 3.92e-07}

proc blocks {} {
    global folder cases
    foreach name {low high} {
        for {set code 0} {$code < 32} {incr code} {
            write dac_${name}_$code.txt "i_copy_r = -4.0e-08\ni_copy_a = -4.0e-08\ni_copy_b = -4.0e-08\ni_copy_q = -1.6e-08\n"
            file copy -force [file join $cases model_response_10k.dat] [file join $folder core_${name}_$code.txt]
            write precharge_${name}_$code.txt "i_state = -4.1e-08\n"
        }
        write start_${name}_final.txt "i_copy_r = 4e-08\ni_copy_a = 4e-08\ni_copy_b = 4e-08\ni_copy_q = 1.6e-08\n"
        set rows " time i_copy_r i_copy_a i_copy_b i_copy_q\n"
        for {set k 0} {$k <= 200} {incr k} {
            set t [expr {$k * 0.1e-6}]
            set share [expr {$t < 2e-6 ? 0.0 : 1.0 - exp(-($t - 2e-6) / 1e-6)}]
            append rows [format " %.6e %.6e %.6e %.6e %.6e\n" $t [expr {4e-8 * $share}] \
                [expr {4e-8 * $share}] [expr {4e-8 * $share}] [expr {1.6e-8 * $share}]]
        }
        write start_$name.txt $rows
    }
    set rows " frequency real imaginary\n"
    foreach f {100.0 1e4 3e4 3.2e4 3.4e4 1e5} {
        set x [expr {$f / 8e5}]
        append rows [format " %.6e %.8e %.8e\n" $f [expr {1 / (1 + $x * $x)}] [expr {-$x / (1 + $x * $x)}]]
    }
    write mirror.txt $rows
}

test model-parameters-1 {the parameter file from known block results} -setup {
    blocks
    set here [pwd]
    cd $folder
} -body {
    set lines [model_bench::parameters $filter [model_bench::read_copies] 2e-6]
    set table {}
    foreach line $lines {
        dict set table {*}$line
    }
    list [llength $lines] [dict get $table current_low_0] [dict get $table current_high_31] \
        [format %.4g [dict get $table fc_per_current_high_9]] [format %.3f [dict get $table q_low_5]] \
        [format %.3f [dict get $table gain_high_0]] [dict get $table precharge_low_12] \
        [format %.3f [expr {[dict get $table start_delay_low] * 1e6}]] [dict get $table mirror_gain] \
        [format %.4g [dict get $table mirror_pole]]
} -cleanup {
    cd $here
} -result {324 1.000000e-08 1.000000e-08 1e+12 0.720 1.000 4.100000 3.913 0.989899 8e+05}

test model-parameters-2 {a DAC result without its copy of I_Q fails} -setup {
    blocks
    write dac_high_7.txt "i_copy_r = -4.0e-08\ni_copy_a = -4.0e-08\ni_copy_b = -4.0e-08\n"
    set here [pwd]
    cd $folder
} -body {
    model_bench::read_copies
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {dac_high_7.txt: no value for i_copy_q}

test model-parameters-3 {a missing core record fails} -setup {
    blocks
    file delete [file join $folder core_low_30.txt]
    set here [pwd]
    cd $folder
} -body {
    model_bench::parameters $filter [model_bench::read_copies] 2e-6
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {core_low_30.txt: no such file}

test model-parameters-4 {copies that never start fail} -setup {
    blocks
    write start_high.txt " time i_copy_r i_copy_a i_copy_b i_copy_q\n 0 0 0 0 0\n 1e-6 0 0 0 0\n 3e-6 0 0 0 0\n"
    set here [pwd]
    cd $folder
} -body {
    model_bench::parameters $filter [model_bench::read_copies] 2e-6
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*the record ends -100.00% from the final value*}

test model-parameters-5 {a mirror without phase lag fails} -setup {
    blocks
    write mirror.txt " frequency real imaginary\n 100 1 0\n 1e5 1 0\n"
    set here [pwd]
    cd $folder
} -body {
    model_bench::parameters $filter [model_bench::read_copies] 2e-6
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {mirror.txt: no phase lag at 32.0 kHz}

# CONTROL BLOCKS
test model-control-1 {the DAC deck sets every load from the awake filter} -body {
    set voltages {}
    foreach {source key} $model_bench::loads {
        dict set voltages $key 0.5
    }
    set lines [model_bench::dac_control 1.8 $voltages 600u]
    list [llength [lsearch -all -regexp $lines {^op$}]] [llength [lsearch -all -regexp $lines {^alter vload_r dc = 0.500000$}]] \
        [llength [lsearch -all -regexp $lines {^tran 0.1u 600u}]] [lsearch -inline -regexp $lines {^print .* > dac_high_31.txt$}]
} -result {66 5 2 {print i_copy_r i_copy_a i_copy_b i_copy_q > dac_high_31.txt}}

test model-control-2 {the core deck runs 64 sweeps with the copies of each code} -body {
    set copies {}
    foreach name {low high} {
        for {set code 0} {$code < 32} {incr code} {
            dict set copies $name $code {i_copy_r -4e-8 i_copy_a -4e-8 i_copy_b -4e-8 i_copy_q -1.6e-8}
        }
    }
    set lines [model_bench::core_control 1.8 {i_core 2.4e-7 i_input 3.96e-7 v_r 0.63 v_p 0.63} $copies]
    list [llength [lsearch -all -regexp $lines {^ac dec 40}]] [lsearch -inline -regexp $lines {^alter iq dc}] \
        [lsearch -inline -regexp $lines {^wrdata core_high_31.txt}]
} -result {64 {alter iq dc = 1.600000e-08} {wrdata core_high_31.txt h}}

test model-read-1 {a parameter line with three fields fails} -body {
    model_bench::read_parameters [write bad.par "# comment\ncurrent_low_0 1e-8 extra\n"]
} -returnCodes error -match glob -result {*expected a name and a value*}

# MODEL IN ICARUS
# At the high range's code 9 of the typical corner's file, the model's fc is where the phase
# of its second-order core and of the mirror's pole add up to -90 degrees.
proc parameter {path name} {
    return [dict get [model_bench::read_parameters $path] $name]
}

proc expected_fc {path range code} {
    set fc [expr {[parameter $path current_${range}_$code] * [parameter $path fc_per_current_${range}_$code]}]
    set q [parameter $path q_${range}_$code]
    set pole [parameter $path mirror_pole]
    set low [expr {0.5 * $fc}]
    set high [expr {1.5 * $fc}]
    for {set k 0} {$k < 60} {incr k} {
        set f [expr {0.5 * ($low + $high)}]
        set x [expr {$f / $fc}]
        set phase [expr {-atan2($x / $q, 1 - $x * $x) - atan($f / $pole)}]
        if {$phase < -acos(-1) / 2} {
            set high $f
        } else {
            set low $f
        }
    }
    return $f
}

set typical [file join $cases plf_filter_model_tt.par]

test model-icarus-1 {the model's fc at code 9 of the high range} -body {
    model_bench::respond $folder $typical {high_16k 1 9}
    set fc [response::natural_frequency [response::read [file join $folder model_high_16k.txt]]]
    set expected [expected_fc $typical high 9]
    expr {abs($fc / $expected - 1) < 1e-3 ? "within 0.1%" : "$fc Hz against $expected Hz"}
} -result {within 0.1%}

# Writes the typical file with one line changed by a script of {pattern replacement}.
proc altered {name pattern replacement} {
    global typical
    return [write $name [regsub -line $pattern [wake::text $typical] $replacement]]
}

test model-icarus-2 {a parameter file without one name fails} -body {
    model_bench::respond $folder [altered missing.par {^q_low_7 .*\n} ""] {low_min 0 0}
} -returnCodes error -match glob -result {*vvp failed at low_min*holds 323 of the 324 parameters*}

test model-icarus-3 {a name given twice fails} -body {
    model_bench::respond $folder [altered twice.par {^q_low_7 } "q_low_6 "] {low_min 0 0}
} -returnCodes error -match glob -result {*vvp failed at low_min*q_low_6 is given twice*}

test model-icarus-4 {an unknown name fails} -body {
    model_bench::respond $folder [altered unknown.par {^q_low_7 } "q_middle_7 "] {low_min 0 0}
} -returnCodes error -match glob -result {*vvp failed at low_min*unknown name q_middle_7*}

test model-icarus-5 {a value that is not a number fails} -body {
    model_bench::respond $folder [altered garbled.par {^(mirror_gain) .*$} {\1 none}] {low_min 0 0}
} -returnCodes error -result {mirror_gain must be a number, not "none"}

file delete -force $folder
cleanupTests
