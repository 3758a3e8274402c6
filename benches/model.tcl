source [file join [file dirname [file normalize [info script]]] wake.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] measure model.tcl]

namespace eval model_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1)}]
    variable blocks {plf_core plf_vc plf_bias plf_dac plf_iq plf_inbias plf_outmirror}
    variable ranges {low 0 high 1}
    # setting, range, code; the fixed codes come from benches/settings.sp
    variable settings {low_min 0 0 low_max 0 31 low_4k 0 code4k high_min 1 0 high_max 1 31 high_16k 1 code16k}
    # the DAC's switch groups, whose drain currents add up to each copy
    variable groups {base bit0 bit1 bit2 bit3 bit4}
    # read from the awake filter
    variable filter_names {i_core i_aux i_input i_state i_out v_r v_p v_i_r v_i_a v_i_b v_c1
        v_i_core v_i_vc v_i_inb v_i_auxin v_i_auxout}
    # the DAC deck's load sources and the filter's voltages that they take
    variable loads {vload_r v_i_r vload_a v_i_a vload_b v_i_b vload_q v_c1 vload_core v_i_core
        vload_vc v_i_vc vload_inb v_i_inb vload_auxin v_i_auxin vload_auxout v_i_auxout}
}

# CHECKS
# signoff does not check that the corner is set or that the blocks are transistors, so the
# bench does: each block is a subcircuit of the corner's netlist with devices of the kit.
proc model_bench::netlist {} {
    variable blocks
    set path [wake::environment SIGNOFF_NETLIST]
    set inside {}
    set devices {}
    foreach line [split [wake::text $path] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside $name
            dict set devices $name 0
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside {}
        } elseif {$inside ne "" && [regexp -nocase {sky130_fd_pr__(nfet|pfet)} $line]} {
            dict incr devices $inside
        }
    }
    foreach block $blocks {
        if {![dict exists $devices $block]} {
            error "$path: no subcircuit $block"
        }
        if {[dict get $devices $block] == 0} {
            error "$path: $block holds no transistor of the kit"
        }
    }
}

# The corner's header loads the kit's models of its process.
proc model_bench::header {process} {
    set path [wake::environment SIGNOFF_HEADER]
    if {![regexp -line "^\\.(include|lib)\\s.*corners\[/\]$process\\M" [wake::text $path]]} {
        error "$path: no models of process $process"
    }
}

proc model_bench::fixed_codes {} {
    variable root
    set text [wake::text [file join $root benches settings.sp]]
    set codes {}
    foreach name {code16k code4k} {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\[0-9\]+)\\s*\$" $text -> value]} {
            error "benches/settings.sp: no $name"
        }
        dict set codes $name [scan $value %d]
    }
    return $codes
}

# Setting, range and code triples with the fixed codes filled in.
proc model_bench::settings {} {
    variable settings
    set codes [fixed_codes]
    set triples {}
    foreach {setting range code} $settings {
        if {[dict exists $codes $code]} {
            set code [dict get $codes $code]
        }
        lappend triples $setting $range $code
    }
    return $triples
}

# DECKS
# The bench's deck with the corner's header and the cells' netlist in front of its body and
# the control block after it.
proc model_bench::compose {source target control} {
    wake::compose $source $target
    set channel [open $target a]
    puts $channel ""
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel [join $control \n]
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# Sum of the switch currents of one copy, as the bias-start bench reads them. The prefix is
# the path to the DAC's and plf_iq's instances.
proc model_bench::copy {name {prefix @m.xdut.}} {
    variable groups
    if {$name eq "q"} {
        set path ${prefix}xiq.xcopy_q
    } else {
        set path ${prefix}xdac.xcopy_$name
    }
    return [join [lmap group $groups {format "%s_%s_on.msky130_fd_pr__pfet_01v8\[id\]" $path $group}] " + "]
}

proc model_bench::code_sources {range code vdd} {
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "alter vcode$bit dc = [expr {(($code >> $bit) & 1) * $vdd}]"
    }
    lappend lines "alter vrange dc = [expr {$range * $vdd}]"
    return $lines
}

# AWAKE FILTER
# One operating point at the high range's fixed code: the fixed biases, the input bias, vr
# and vp, the working voltages of the DAC's loads, and the output mirror's input and output.
proc model_bench::filter_control {} {
    variable filter_names
    return [list \
        "op" \
        "let i_core = @m.xdut.xbias.xcore_top.msky130_fd_pr__nfet_01v8\[id\]" \
        "let i_aux = @m.xdut.xbias.xauxout_top.msky130_fd_pr__nfet_01v8\[id\]" \
        "let i_input = @m.xdut.xinbias.xcascode_out.msky130_fd_pr__pfet_01v8_lvt\[id\]" \
        "let i_state = @m.xdut.xoutmirror.xcascode_in.msky130_fd_pr__pfet_01v8_lvt\[id\]" \
        "let i_out = i(viout)" \
        "let v_r = v(xdut.vr)" \
        "let v_p = v(xdut.vp)" \
        "let v_i_r = v(xdut.i_r)" \
        "let v_i_a = v(xdut.i_a)" \
        "let v_i_b = v(xdut.i_b)" \
        "let v_c1 = v(xdut.c1)" \
        "let v_i_core = v(xdut.i_core)" \
        "let v_i_vc = v(xdut.i_vc)" \
        "let v_i_inb = v(xdut.i_inb)" \
        "let v_i_auxin = v(xdut.i_auxin)" \
        "let v_i_auxout = v(xdut.i_auxout)" \
        "print [join $filter_names] > filter.txt"]
}

proc model_bench::load_sources {filter} {
    variable loads
    return [lmap {source key} $loads {format "alter %s dc = %.6f" $source [dict get $filter $key]}]
}

# DAC AND I_Q
# The copies at each code into their loads, then the start of each range from power-down
# with pre held high, at its end code farthest from the fixed ones. The start's final values
# are the operating point in the precharge state.
proc model_bench::dac_control {vdd filter record} {
    variable ranges
    set lines [load_sources $filter]
    foreach {name range} $ranges {
        for {set code 0} {$code < 32} {incr code} {
            lappend lines "* [string toupper $name] RANGE, CODE $code"
            lappend lines {*}[code_sources $range $code $vdd]
            lappend lines "op"
            foreach load {r a b q} {
                lappend lines "let i_copy_$load = i(vload_$load)"
            }
            lappend lines "print i_copy_r i_copy_a i_copy_b i_copy_q > dac_${name}_$code.txt"
        }
    }
    foreach {name range code} {low 0 0 high 1 31} {
        lappend lines "* START, [string toupper $name] RANGE, CODE $code"
        lappend lines "alterparam code = $code" "alterparam high = $range" "alterparam asleep = 0" \
            "alterparam precharge = 1" "reset"
        # reset restores the loads, so they are set again
        lappend lines {*}[load_sources $filter] "op"
        foreach copy {r a b q} {
            lappend lines "let i_copy_$copy = [copy $copy @m.]"
        }
        lappend lines "print i_copy_r i_copy_a i_copy_b i_copy_q > start_${name}_final.txt"
        lappend lines "alterparam asleep = 1" "reset" {*}[load_sources $filter]
        foreach copy {r a b q} {
            lappend lines "save [string map {" + " " "} [copy $copy @m.]]"
        }
        lappend lines "tran 0.1u $record 0 0.25u"
        foreach copy {r a b q} {
            lappend lines "let i_copy_$copy = [copy $copy @m.]"
        }
        lappend lines "wrdata start_$name.txt i_copy_r i_copy_a i_copy_b i_copy_q"
    }
    return $lines
}

# CORE SWEEP
# plf_core alone at each code with the copies of that code and the fixed biases, an .ac for
# fc and Q, then an operating point with C1 and C2 held at vpre by the precharge switches and
# the loops running, for the state current that the precharge leaves. vpre is a copy of vp
# and stands at vp's awake level here.
proc model_bench::core_control {vdd filter copies} {
    variable ranges
    set lines {}
    foreach {source key} {icore i_core iinput i_input vr v_r vvpre v_p} {
        lappend lines [format "alter %s dc = %.6e" $source [expr {abs([dict get $filter $key])}]]
    }
    foreach {name range} $ranges {
        set span [expr {$range ? "100 400k" : "20 100k"}]
        for {set code 0} {$code < 32} {incr code} {
            set copy [dict get $copies $name $code]
            lappend lines "* [string toupper $name] RANGE, CODE $code"
            foreach {source key} {ir i_copy_r ia i_copy_a ib i_copy_b iq i_copy_q} {
                lappend lines [format "alter %s dc = %.6e" $source [expr {abs([dict get $copy $key])}]]
            }
            lappend lines "ac dec 40 $span"
            lappend lines "let h = i(vout)"
            lappend lines "wrdata core_${name}_$code.txt h"
            lappend lines "alter vpre dc = $vdd"
            lappend lines "alter vpren dc = 0"
            lappend lines "op"
            lappend lines "let i_state = i(vout)"
            lappend lines "print i_state > precharge_${name}_$code.txt"
            lappend lines "alter vpre dc = 0"
            lappend lines "alter vpren dc = $vdd"
        }
    }
    return $lines
}

# OUTPUT MIRROR
# plf_outmirror alone at the state current and cascode bias of the awake filter.
proc model_bench::mirror_control {filter} {
    return [list \
        [format "alter istate dc = %.6e" [expr {abs([dict get $filter i_state])}]] \
        [format "alter iaux dc = %.6e" [expr {abs([dict get $filter i_aux])}]] \
        "ac dec 40 100 400k" \
        "let h = i(viout)" \
        "wrdata mirror.txt h"]
}

# RESULTS
proc model_bench::finals {path names} {
    set finals [start::finals $path]
    foreach name $names {
        if {![dict exists $finals $name]} {
            error "$path: no value for $name"
        }
    }
    return $finals
}

proc model_bench::read_copies {} {
    variable ranges
    set copies {}
    foreach {name range} $ranges {
        for {set code 0} {$code < 32} {incr code} {
            dict set copies $name $code [finals dac_${name}_$code.txt {i_copy_r i_copy_a i_copy_b i_copy_q}]
        }
    }
    return $copies
}

# PARAMETERS
# One "name value" a line for plf_filter_model. I is the copy into the loop diode of I_C1
# over four. fc/I and Q come from the core sweep, the gain is the core's response at the
# sweep's lowest frequency, the precharge level is over I, and the mirror gain is the awake
# filter's.
proc model_bench::parameters {filter copies wake} {
    variable ranges
    set lines {}
    foreach {name range} $ranges {
        for {set code 0} {$code < 32} {incr code} {
            set current [expr {abs([dict get $copies $name $code i_copy_r]) / 4.0}]
            set response [response::read core_${name}_$code.txt]
            set fc [response::natural_frequency $response]
            set state [finals precharge_${name}_$code.txt i_state]
            lappend lines [format "current_%s_%d %.6e" $name $code $current]
            lappend lines [format "fc_per_current_%s_%d %.6e" $name $code [expr {$fc / $current}]]
            lappend lines [format "q_%s_%d %.6f" $name $code [response::q $response]]
            lappend lines [format "gain_%s_%d %.6f" $name $code [lindex [dict get $response magnitude] 0]]
            lappend lines [format "precharge_%s_%d %.6f" $name $code [expr {abs([dict get $state i_state]) / $current}]]
        }
    }
    foreach {name range} $ranges {
        lappend lines [format "start_delay_%s %.6e" $name [start_delay $name $wake]]
    }
    lappend lines [format "mirror_gain %.6f" [expr {abs([dict get $filter i_out] / [dict get $filter i_state])}]]
    lappend lines [format "mirror_pole %.6e" [mirror_pole mirror.txt]]
    return $lines
}

# The output mirror's phase lag at the top of the tuning span, 32 kHz, as one pole.
proc model_bench::mirror_pole {path} {
    variable pi
    set response [response::read $path]
    set frequency [dict get $response frequency]
    set f 32e3
    set lag [expr {-[vectors::interpolate $frequency [dict get $response phase] $f] * $pi / 180}]
    if {$lag <= 0} {
        error "$path: no phase lag at [expr {$f / 1e3}] kHz"
    }
    return [expr {$f / tan($lag)}]
}

# Time from the fall of pd until every copy stays within 2% of its precharge-state value, the
# band of the wake-up rows. The copies reach it within pre and then creep for some 200 us
# toward the 1% band, which the loops do not wait for.
proc model_bench::start_delay {name wake} {
    set finals [finals start_${name}_final.txt {i_copy_r i_copy_a i_copy_b i_copy_q}]
    set pairs [start::lines [vectors::read start_$name.txt] $finals $wake 0.02]
    return [lindex [extremes::highest $pairs] 1]
}

# Reads a parameter file back as a dict, for the response runs.
proc model_bench::read_parameters {path} {
    set table {}
    foreach line [split [wake::text $path] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[llength $line] != 2} {
            error "$path: expected a name and a value, got \"$line\""
        }
        lassign $line name value
        dict set table $name [vectors::number $value $name]
    }
    return $table
}

# MODEL RESPONSE
# One Icarus run a setting, small sines around the fc that the parameters predict.
proc model_bench::respond {folder parameters triples} {
    variable root
    set table [read_parameters $parameters]
    set bench [file join $folder model_response.vvp]
    if {[catch {exec iverilog -g2012 -o $bench [file join $root rtl plf_filter_model_response.sv] \
            [file join $root rtl plf_filter_model.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    foreach {setting range code} $triples {
        set name [expr {$range ? "high" : "low"}]
        set fc [expr {[dict get $table current_${name}_$code] * [dict get $table fc_per_current_${name}_$code]}]
        # pre outlasts the bias start, so the record starts from a running model
        set precharge [expr {max(40e-6, [dict get $table start_delay_$name] + 5e-6)}]
        set log [file join $folder model_$setting.log]
        if {[catch {exec vvp -n $bench +model_parameters=$parameters +code=$code +range=$range +fc=$fc \
                +precharge=$precharge +response=[file join $folder model_$setting.txt] > $log 2>@1} message]} {
            set fatal [lsearch -inline -regexp [split [wake::text $log] \n] {FATAL}]
            if {$fatal ne ""} {
                set message [string trim $fatal]
            }
            error "vvp failed at $setting: $message (see $log)"
        }
    }
}

# BENCH
proc model_bench::run {} {
    variable root
    variable filter_names
    set folder [wake::environment SIGNOFF_DIR]
    set corner [wake::environment SIGNOFF_CORNER]
    set vdd [vectors::positive [wake::environment SIGNOFF_VDD] "SIGNOFF_VDD"]
    header [wake::environment SIGNOFF_PROCESS]
    netlist
    set triples [settings]

    set here [pwd]
    cd $folder
    try {
        # Nothing from an earlier run may stand in for a result.
        file delete {*}[glob -nocomplain filter.txt dac_*.txt core_*.txt precharge_*.txt start_*.txt \
            mirror.txt model_*.txt tune_*.txt model.par]

        # BLOCK RUNS
        compose [file join $root benches model_filter.sp] filter.sp [filter_control]
        wake::simulate $folder filter.sp
        set filter [finals filter.txt $filter_names]
        set wake 2e-6
        compose [file join $root benches model_dac.sp] dac.sp [dac_control $vdd $filter 600u]
        wake::simulate $folder dac.sp
        set copies [read_copies]
        compose [file join $root benches model_core.sp] core.sp [core_control $vdd $filter $copies]
        wake::simulate $folder core.sp
        compose [file join $root benches model_mirror.sp] mirror.sp [mirror_control $filter]
        wake::simulate $folder mirror.sp

        # PARAMETER FILE
        set channel [open model.par w]
        puts $channel "# plf_filter_model at $corner, from the block runs of the model bench in this folder"
        puts $channel [join [parameters $filter $copies $wake] \n]
        close $channel

        # MODEL AND TRANSISTORS
        respond $folder [file join $folder model.par] $triples
        wake::compose [file join $root benches tune.sp] tune.sp
        wake::simulate $folder tune.sp
    } finally {
        cd $here
    }
    set lines [model::command $folder {*}[lmap {setting range code} $triples {set setting}]]
    set table [read_parameters [file join $folder model.par]]
    foreach name {low high} {
        lappend lines [vectors::figure start_delay_${name}_us [expr {[dict get $table start_delay_$name] * 1e6}]]
    }
    lappend lines [vectors::figure mirror_gain [dict get $table mirror_gain]]
    lappend lines [vectors::figure mirror_pole_khz [expr {[dict get $table mirror_pole] / 1e3}]]
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vectors::main [info script] model_bench::run {}
}
