source [file join [file dirname [file dirname [file normalize [info script]]]] measure response.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] measure extremes.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] measure distortion.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] measure settling.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] measure noise.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] measure gain.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] measure start.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] measure states.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] measure sequence.tcl]
source [file join [file dirname [file normalize [info script]]] clock.tcl]

namespace eval post {
    variable root [::file dirname [::file dirname [::file normalize [info script]]]]
}

proc post::folder {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

proc post::file {name} {
    return [::file join [folder] $name]
}

# TUNE
proc post::tune {} {
    set lines {}
    set q_pairs {}
    foreach {setting figure} {
        low_min fc_low_min_khz
        low_max fc_low_max_khz
        high_min fc_high_min_khz
        high_max fc_high_max_khz
        high_16k fc_high_16k_khz
        low_4k fc_low_4k_khz
    } {
        set response [response::read [file tune_$setting.txt]]
        set q [response::q $response]
        lappend lines [vectors::figure $figure [expr {[response::natural_frequency $response] / 1e3}]]
        lappend lines [vectors::figure q_$setting $q]
        # Q rows cover the end codes and the 16 kHz code
        if {$setting ne "low_4k"} {
            lappend q_pairs $setting $q
        }
    }
    lassign [extremes::lowest $q_pairs] lowest_setting lowest
    lassign [extremes::highest $q_pairs] highest_setting highest
    lappend lines [vectors::figure q_min $lowest] "q_min at $lowest_setting"
    lappend lines [vectors::figure q_max $highest] "q_max at $highest_setting"
    return $lines
}

# CORE
proc post::core {} {
    set response [response::read [file core.txt]]
    return [list \
        [vectors::figure fc_khz [expr {[response::natural_frequency $response] / 1e3}]] \
        [vectors::figure q [response::q $response]]]
}

# THD
# Two whole periods of 1 kHz at the end of a 3 ms record.
proc post::thd {} {
    set result [distortion::analyse [vectors::read [file thd.txt]] 1 1e3 2]
    return [list \
        [vectors::figure thd_pct [dict get $result thd_pct]] \
        [vectors::figure fundamental_na [expr {[dict get $result fundamental] * 1e9}]] \
        [vectors::figure output_dc_na [expr {[dict get $result dc] * 1e9}]]]
}

# NOISE
# The signal is 200 nA peak, 141 nA rms. The band ends at 2 fc, fc from the bench's
# own response. The listing comes from the deck's summary plot over the same band, with
# each device's drain, gate and source from the run's netlists, which name the renumbered
# devices of an extracted block.
proc post::noise {} {
    set response [response::read [file noise_ac.txt]]
    set fc [response::natural_frequency $response]
    set rms [noise::integrate [vectors::read [file noise.txt]] 10.0 [expr {2 * $fc}]]
    set signal [expr {200e-9 / sqrt(2)}]
    set lines [list \
        [vectors::figure noise_fc_khz [expr {$fc / 1e3}]] \
        [vectors::figure noise_pa [expr {$rms * 1e12}]] \
        [vectors::figure dr_db [noise::dynamic_range_db $signal $rms]]]
    set netlists [lmap name {run.sp cells.spice} {
        if {![::file exists [file $name]]} continue
        file $name
    }]
    set summary [::noise::summary [file noise_devices.txt]]
    return [concat $lines [::noise::listing $summary 25 [::noise::terminals $netlists]]]
}

# STABILITY
# Each follower's peaking at the setting farthest from 0 dB, from the deck's table.
proc post::stability {} {
    set channel [open [file stability.txt]]
    set text [read $channel]
    close $channel
    set rows [lrange [split [string trim $text] \n] 1 end]
    set lines {}
    foreach follower {b1 b2 r} {
        set pairs {}
        foreach row $rows {
            if {[llength $row] != 4} {
                error "stability.txt: unparsed row \"$row\""
            }
            lassign $row setting name peaking bandwidth
            if {$name eq $follower} {
                lappend pairs $setting [vectors::number $peaking "the peaking of $follower at $setting"]
                lappend lines [format "  %-16s %-3s peaking %7.3f dB, bandwidth %6.3f MHz" $setting $name $peaking \
                    [vectors::number $bandwidth "the bandwidth of $follower at $setting"]]
            }
        }
        if {[llength $pairs] != 8} {
            error "stability.txt: [expr {[llength $pairs] / 2}] settings of $follower, expected 4"
        }
        lassign [extremes::farthest $pairs] setting peaking
        lappend lines [vectors::figure peaking_${follower}_db $peaking] "peaking_${follower}_db at $setting"
    }
    return $lines
}

# SEQUENCER OF A CLOCKED BENCH
# The cycles of pre and preset against the deck's count. A miscount, which a race in
# simulation gives, fails the bench with no figure.
# The wake-up's result goes into the caller's variable named by keep, when given.
proc post::sequence {deck {keep {}}} {
    variable root
    lassign [clock_source::timing [::file join $root benches $deck.sp]] count
    if {$keep ne ""} {
        upvar 1 $keep result
    }
    return [sequence::check [file sequence.txt] $count result]
}

# The output current farthest from zero from the fall of pd until ready, which an ADC that
# sampled before ready would read, and the charge that reaches the ADC in that time.
proc post::before_ready {data column result} {
    set start [dict get $result pd_fall_time]
    set stop [dict get $result ready_rise_time]
    lassign [sequence::peak $data $column $start $stop] value time
    set charge [sequence::charge $data $column $start $stop]
    return [list [vectors::figure iout_before_ready_na [expr {$value * 1e9}]] \
        [vectors::figure iout_before_ready_at_us [expr {$time * 1e6}]] \
        [vectors::figure charge_before_ready_fc [expr {$charge * 1e15}]]]
}

# SEQUENCER ALONE
# The wake-ups of one record, at the counts of the deck's count_1, count_2 and later lines.
proc post::counts {deck} {
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set counts {}
    set index 0
    foreach {line number value} [regexp -all -inline -line {^\.param\s+count_([0-9]+)\s*=\s*(\S+)\s*$} $text] {
        if {$number != [incr index]} {
            error "$deck: count_$number where count_$index was expected"
        }
        lappend counts [vectors::whole $value "count_$number of $deck" 0]
    }
    if {![llength $counts]} {
        error "$deck: no .param count_1 line"
    }
    return $counts
}

proc post::wakeups {deck} {
    variable root
    set counts [counts [::file join $root benches $deck.sp]]
    return [sequence::report [sequence::analyse [vectors::read [file sequence.txt]] $counts]]
}

proc post::sequencer {} {
    return [wakeups sequencer]
}

proc post::sequencer_top {} {
    return [wakeups sequencer_top]
}

# FUNCTION
# The last whole period of the 5 kHz tone, 200 nA peak at the input.
proc post::function {} {
    set lines [sequence function result]
    set data [vectors::read [file function.txt]]
    lappend lines {*}[before_ready $data 1 $result]
    lappend lines [vectors::figure gain_db [gain::measure $data 1 5e3 200e-9]]
    return $lines
}

# WAKE
# The settled level is the awake reference filter's operating point, written by its own run
# in benches/wake.tcl.
proc post::wake {} {
    set channel [open [file wake_settled.txt]]
    set text [read $channel]
    close $channel
    if {![regexp {settled\s*=\s*(\S+)} $text -> settled]} {
        error "wake_settled.txt: no settled level"
    }
    set settled [vectors::positive $settled "the settled level"]
    set data [vectors::read [file wake.txt]]
    set result [settling::measure $data iout_signal 5e-6 $settled]
    set lowest [tcl::mathfunc::min {*}[vectors::signal $data reference_node]]
    return [list \
        [vectors::figure settle_us [expr {[dict get $result settle] * 1e6}]] \
        [vectors::figure end_error_pct [expr {[dict get $result end_error] * 100}]] \
        [vectors::figure settled_na [expr {$settled * 1e9}]] \
        [vectors::figure r_lowest_mv [expr {$lowest * 1e3}]]]
}

# SWEEP
# fc of every code in both ranges, and the codes nearest 16 kHz (high) and 4 kHz (low).
proc post::sweep {} {
    set lines {}
    foreach {high range target figure} {0 low 4e3 code4k 1 high 16e3 code16k} {
        set best {}
        for {set code 0} {$code < 32} {incr code} {
            set fc [response::natural_frequency [response::read [file sweep_${high}_$code]]]
            lappend lines [vectors::figure fc_${range}_${code}_khz [expr {$fc / 1e3}]]
            set distance [expr {abs(log($fc / $target))}]
            if {$best eq "" || $distance < [lindex $best 1]} {
                set best [list $code $distance]
            }
        }
        lappend lines [vectors::figure $figure [lindex $best 0]]
    }
    return $lines
}

# BIAS START
# The deck wakes the filter at 5 us and writes, for each setting, the record of the copies,
# the input bias and vr, held to the awake operating point, and the record of the loop
# diodes, held to the operating point of the second half of pre until pre falls at 38 us.
proc post::bias_start {} {
    set settings {}
    foreach setting {low_code0 low_code31 high_code0 high_code31} {
        lappend settings $setting ${setting}_diodes@38e-6
    }
    return [start::command [folder] 5e-6 {*}$settings]
}

# CORE STATES
# The awake filter from C1 low with C2 high and the reverse, at two settings. A setting's
# figure is the larger distance of its two settled I_C1 from the operating point, or their
# spread over the last 100 us if larger, so two starts caught in one limit cycle still
# fail. The worse setting gives ic1_error_pct.
proc post::core_states {} {
    set lines {}
    set pairs {}
    foreach setting {high_16k low_0} {
        set op [start::finals [file ${setting}_op.txt]]
        set low [vectors::read [file ${setting}_c1_low.txt]]
        set high [vectors::read [file ${setting}_c1_high.txt]]
        set results {}
        foreach column {i_c1 c1 c2} {
            if {![dict exists $op $column]} {
                error "${setting}_op.txt: no operating point for $column"
            }
            dict set results $column [states::compare $low $high $column [dict get $op $column] 100e-6]
        }
        set current [dict get $results i_c1]
        set error [expr {max(abs([dict get $current first]), abs([dict get $current second]),
            [dict get $current spread])}]
        lappend pairs $setting $error
        lappend lines [vectors::figure ${setting}_ic1_error_pct $error]
        lappend lines [vectors::figure ${setting}_ic1_from_c1_low_pct [dict get $current first]]
        lappend lines [vectors::figure ${setting}_ic1_from_c1_high_pct [dict get $current second]]
        lappend lines [vectors::figure ${setting}_ic1_spread_pct [dict get $current spread]]
        foreach column {c1 c2} {
            set scale [expr {abs([dict get $op $column]) * 10}]
            lappend lines [vectors::figure ${setting}_${column}_diff_mv \
                [expr {[dict get $results $column difference] * $scale}]]
        }
    }
    lassign [extremes::highest $pairs] setting error
    lappend lines [vectors::figure ic1_error_pct $error] "ic1_error_pct from $setting"
    return $lines
}

if {[info exists ::argv0] && [::file normalize $::argv0] eq [::file normalize [info script]]} {
    if {[llength $::argv] != 1 || [lindex $::argv 0] ni {tune thd noise stability function sequencer sequencer_top sweep core bias_start core_states}} {
        puts stderr "usage: tclsh benches/post.tcl tune|thd|noise|stability|function|sequencer|sequencer_top|sweep|core|bias_start|core_states"
        exit 2
    }
    vectors::main [info script] post::[lindex $::argv 0] {}
}
