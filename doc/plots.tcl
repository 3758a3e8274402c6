source [file join [file dirname [file dirname [file normalize [info script]]]] measure response.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] measure settling.tcl]

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable terminal {set terminal pngcairo size 720,460 font "DejaVu Sans,10" linewidth 1.2}
    variable largest 200000 ;# bytes, a PNG above this is refused
}

# READING
proc plots::text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Each figure must appear exactly once, as "name = number".
proc plots::figures {path names} {
    set text [text $path]
    set result {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "$path: [expr {[llength $found] / 2}] lines of $name, one expected"
        }
        dict set result $name [vectors::number [lindex $found 1] "$name in $path"]
    }
    return $result
}

# A limit of one row of the locked limits file, as the specification's figure.
proc plots::limit {path row bound} {
    if {$bound ni {min max}} {
        error "a bound is min or max, not \"$bound\""
    }
    set found {}
    foreach block [lrange [split [string map [list {[[} \x01] [text $path]] \x01] 1 end] {
        if {[regexp {^spec\]\]} $block] && [regexp -line "^\\s*name\\s*=\\s*\"$row\"\\s*\$" $block]} {
            lappend found $block
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] rows named $row, one expected"
    }
    if {![regexp -line "^\\s*$bound\\s*=\\s*(\\S+)\\s*\$" [lindex $found 0] -> value]} {
        error "$path: row $row has no $bound"
    }
    return [vectors::number $value "the $bound of $row"]
}

# The fixed codes that every bench includes.
proc plots::codes {path} {
    set text [text $path]
    set result {}
    foreach name {code16k code4k} {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\d+)\\s*\$" $text -> value]} {
            error "$path: no .param $name"
        }
        dict set result $name [scan $value %d]
    }
    return $result
}

# A parameter of a deck, in seconds, with the SPICE scale suffixes that a time can carry.
proc plots::seconds {path name} {
    if {![regexp -line -nocase "^\\.param\\s+$name\\s*=\\s*(\[-+0-9.eE\]+)(m|u|n|p)?\\s*\$" [text $path] -> value suffix]} {
        error "$path: no .param $name"
    }
    set scale [dict get {"" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12} [string tolower $suffix]]
    return [expr {[vectors::number $value "$name in $path"] * $scale}]
}

# The core's netlist in a run. ngspice keeps the first plf_core of cells.spice, and signoff's
# extraction gives it wiring capacitors named Cw0, Cw1 and on, which the schematic has none of.
proc plots::core {folder} {
    set path [file join $folder cells.spice]
    set text [text $path]
    if {![regexp -nocase -line -indices {^\.subckt\s+plf_core\M} $text start]
            || ![regexp -nocase -line -indices -start [lindex $start 1] {^\.ends\M} $text end]} {
        error "$path: no plf_core"
    }
    set body [string range $text [lindex $start 1] [lindex $end 0]]
    if {[regexp -nocase -line {^Cw[0-9]+\s} $body]} {
        return "extracted core"
    }
    return "schematic core"
}

proc plots::folder {runs bench} {
    set folder [file join $runs spec $bench tt]
    if {![file isdirectory $folder]} {
        error "$folder: no run of $bench at tt"
    }
    return $folder
}

# Title of a plot, then its run on a second line. Titles are set noenhanced, since a bench's
# name would otherwise print with a subscript.
proc plots::title {subject bench folder} {
    return "$subject\\n$bench bench, tt, [core $folder]"
}

# DATA FILES
proc plots::write {path header rows} {
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.8g $value}] " "]
    }
    close $channel
    return $path
}

# Frequency, gain in dB and phase in degrees against DC.
proc plots::response_rows {response} {
    set rows {}
    foreach f [dict get $response frequency] size [dict get $response magnitude] angle [dict get $response phase] {
        lappend rows [list $f [expr {20 * log10($size)}] $angle]
    }
    return $rows
}

# RENDERING
proc plots::render {data name script} {
    variable terminal
    variable largest
    set target [file join $data $name.png]
    file delete $target
    set path [file join $data $name.gp]
    set channel [open $path w]
    puts $channel $terminal
    puts $channel "set output '$target'"
    puts $channel $script
    close $channel
    exec gnuplot $path 2>@ stderr
    if {![file isfile $target]} {
        error "gnuplot wrote no $target"
    }
    if {[file size $target] > $largest} {
        error "$target is [file size $target] bytes, above $largest"
    }
    return $target
}

# FC AGAINST CODE
proc plots::sweep {runs data limits codes} {
    set folder [folder $runs sweep]
    set names {}
    for {set code 0} {$code < 32} {incr code} {
        lappend names fc_low_${code}_khz fc_high_${code}_khz
    }
    set figures [figures [file join $folder post.log] [concat $names code16k code4k]]
    foreach name {code16k code4k} {
        if {[dict get $figures $name] != [dict get $codes $name]} {
            puts stderr "plots: the sweep picks [dict get $figures $name] for $name,\
                the benches use [dict get $codes $name]"
        }
    }
    set rows {}
    for {set code 0} {$code < 32} {incr code} {
        lappend rows [list $code [dict get $figures fc_low_${code}_khz] [dict get $figures fc_high_${code}_khz]]
    }
    write [file join $data sweep.dat] "code fc_low_khz fc_high_khz" $rows

    set low16 [dict get $codes code16k]
    set low4 [dict get $codes code4k]
    set fc16 [dict get $figures fc_high_${low16}_khz]
    set fc4 [dict get $figures fc_low_${low4}_khz]
    set low_max [limit $limits low_range_lowest_code max]
    set low_min [limit $limits low_range_top_code min]
    set high_max [limit $limits high_range_lowest_code max]
    set high_min [limit $limits high_range_top_code min]
    set title [title "fc against code" sweep $folder]
    return [render $data fc_code [string map [list @TITLE@ $title @DATA@ [file join $data sweep.dat]] [format {
set title "@TITLE@" noenhanced
set xlabel "code"
set ylabel "fc (kHz)"
set logscale y
set xrange [-1:32]
set yrange [0.5:100]
set xtics 0,4,31
set grid xtics ytics mytics
set key top left box opaque Left reverse
set arrow from -0.5,%1$g to 3.5,%1$g nohead dashtype 2 linecolor rgb "#1f77b4"
set arrow from 27.5,%2$g to 31.5,%2$g nohead dashtype 2 linecolor rgb "#1f77b4"
set arrow from -0.5,%3$g to 3.5,%3$g nohead dashtype 2 linecolor rgb "#d62728"
set arrow from 27.5,%4$g to 31.5,%4$g nohead dashtype 2 linecolor rgb "#d62728"
set label "code %5$d, %6$.2f kHz" at %5$d,%6$g offset 1.2,-0.6
set label "code %7$d, %8$.2f kHz" at %7$d,%8$g offset 1.2,-0.6
plot "@DATA@" using 1:3 with linespoints pointtype 7 pointsize 0.6 linecolor rgb "#d62728" title "high range", \
     "@DATA@" using 1:2 with linespoints pointtype 7 pointsize 0.6 linecolor rgb "#1f77b4" title "low range", \
     "-" using 1:2 with points pointtype 6 pointsize 2 linecolor rgb "black" title "fixed codes", \
     keyentry with lines dashtype 2 linecolor rgb "gray40" title "limits at the range ends"
%5$d %6$g
%7$d %8$g
e
} $low_max $low_min $high_max $high_min $low16 $fc16 $low4 $fc4]]]
}

# RESPONSE AT THE FIXED CODES
proc plots::response {runs data codes} {
    set folder [folder $runs tune]
    set keys {}
    foreach {setting range code} [list high_16k high [dict get $codes code16k] low_4k low [dict get $codes code4k]] {
        set response [response::read [file join $folder tune_$setting.txt]]
        write [file join $data response_$setting.dat] "frequency_hz gain_db phase_deg" [response_rows $response]
        lappend keys [format "%s range, code %d, fc %.2f kHz, Q %.3f" $range $code \
            [expr {[response::natural_frequency $response] / 1e3}] [response::q $response]]
    }
    set title [title "Response at the fixed codes, iout against iin" tune $folder]
    return [render $data response [string map [list @TITLE@ $title \
        @HIGH@ [file join $data response_high_16k.dat] @LOW@ [file join $data response_low_4k.dat] \
        @KEYHIGH@ [lindex $keys 0] @KEYLOW@ [lindex $keys 1]] {
set multiplot layout 2,1 title "@TITLE@" noenhanced
set logscale x
set xrange [10:400000]
set format x "10^{%L}"
set grid xtics ytics mxtics
set key bottom left box opaque Left reverse
set lmargin 10
set ylabel "gain (dB)"
set yrange [-60:5]
unset xlabel
plot "@HIGH@" using 1:2 with lines linecolor rgb "#d62728" title "@KEYHIGH@", \
     "@LOW@" using 1:2 with lines linecolor rgb "#1f77b4" title "@KEYLOW@"
set ylabel "phase (degrees)"
set yrange [*:10]
set ytics 90
set xlabel "frequency (Hz)"
unset key
plot "@HIGH@" using 1:3 with lines linecolor rgb "#d62728", \
     "@LOW@" using 1:3 with lines linecolor rgb "#1f77b4"
unset multiplot
}]]
}

# WAKE-UP
# The settled level is the awake filter's operating point that the bench solves, and the
# settling time comes from the same measurement as the bench's figure.
proc plots::wake {runs data} {
    set folder [folder $runs wake_high]
    set code [code_of [file join $folder wake.sp]]
    set wake_at [seconds [file join $folder wake.sp] wake_at]
    if {![regexp {settled\s*=\s*(\S+)} [text [file join $folder wake_settled.txt]] -> settled]} {
        error "[file join $folder wake_settled.txt]: no settled level"
    }
    set settled [vectors::positive $settled "the settled level"]
    set record [vectors::read [file join $folder wake.txt]]
    set settle [dict get [settling::measure $record iout_signal $wake_at $settled] settle]
    set rows {}
    foreach t [vectors::column $record 0] current [vectors::signal $record iout_signal] {
        lappend rows [list [expr {$t * 1e6}] [expr {$current * 1e9}]]
    }
    write [file join $data wake.dat] "time_us iout_na" $rows

    set level [expr {$settled * 1e9}]
    set band [expr {0.02 * $level}]
    set end [expr {[lindex [vectors::column $record 0] end] * 1e6}]

    # CLIPPED SPIKES
    # The full record is drawn from a quarter of the settled level below zero to 1.3 times it,
    # and a spike beyond that is named in a label.
    set bottom [expr {-0.25 * $level}]
    set top [expr {1.3 * $level}]
    lassign [lindex [lsort -real -index 1 $rows] 0] low_time lowest
    lassign [lindex [lsort -real -index 1 $rows] end] high_time highest
    set clipped {}
    if {$lowest < $bottom} {
        lappend clipped [format "lowest %.0f nA at %.2f us" $lowest $low_time]
    }
    if {$highest > $top} {
        lappend clipped [format "highest %.0f nA at %.2f us" $highest $high_time]
    }
    set note [expr {[llength $clipped] ? "clipped, [join $clipped {, }]" : ""}]
    set title [title "Wake-up from power-down, high range, code $code" wake_high $folder]
    return [render $data wake [string map [list @TITLE@ $title @NOTE@ $note @DATA@ [file join $data wake.dat]] [format {
set multiplot layout 2,1 title "@TITLE@" noenhanced
set xrange [0:%6$g]
set grid xtics ytics
set lmargin 10
set key bottom right box opaque Left reverse
set arrow from %3$g, graph 0 to %3$g, graph 1 nohead dashtype 3 linecolor rgb "gray40"
set label "wake" at %3$g, graph 0.92 offset 0.5,0
unset xlabel
set ylabel "iout (nA)"
set yrange [%7$g:%8$g]
set label "@NOTE@" at graph 0.2, graph 0.92
plot "@DATA@" using 1:2 with lines linecolor rgb "#d62728" title "iout", \
     %1$g with lines dashtype 2 linecolor rgb "gray40" title "settled level, %1$.1f nA"
set xlabel "time (us)"
set ylabel "iout (nA)"
set yrange [%1$g - 3*%2$g : %1$g + 3*%2$g]
unset label 2
set key top right
set arrow from %4$g, graph 0 to %4$g, graph 1 nohead dashtype 1 linecolor rgb "black"
set label "within 2%% at %5$.1f us after wake" at %4$g, graph 0.12 offset 0.5,0
plot "@DATA@" using 1:2 with lines linecolor rgb "#d62728" notitle, \
     %1$g + %2$g with lines dashtype 2 linecolor rgb "gray40" title "2%% band", \
     %1$g - %2$g with lines dashtype 2 linecolor rgb "gray40" notitle
unset multiplot
} $level $band [expr {$wake_at * 1e6}] [expr {($wake_at + $settle) * 1e6}] [expr {$settle * 1e6}] $end \
    $bottom $top]]]
}

proc plots::code_of {deck} {
    set text [text $deck]
    if {[regexp -line {^\.param\s+code\s*=\s*(\d+)\s*$} $text -> code]} {
        return $code
    }
    variable root
    if {[regexp -line {^\.param\s+code\s*=\s*\{(code16k|code4k)\}\s*$} $text -> name]} {
        return [dict get [codes [file join $root benches settings.sp]] $name]
    }
    error "$deck: no code"
}

# OUTPUT NOISE
proc plots::noise {runs data codes} {
    set folder [folder $runs noise]
    set figures [figures [file join $folder post.log] {noise_fc_khz noise_pa dr_db}]
    set record [vectors::read [file join $folder noise.txt] 2 2]
    set rows {}
    foreach f [vectors::column $record 0] density [vectors::signal $record 1] {
        lappend rows [list $f [expr {$density * 1e12}]]
    }
    write [file join $data noise.dat] "frequency_hz density_pa_per_root_hz" $rows

    set fc [expr {[dict get $figures noise_fc_khz] * 1e3}]
    set title [title "Output noise density, high range, code [dict get $codes code16k], estimated from .noise" noise $folder]
    return [render $data noise [string map [list @TITLE@ $title @DATA@ [file join $data noise.dat]] [format {
set title "@TITLE@" noenhanced
set logscale xy
set autoscale xfix
set format x "10^{%%L}"
set xlabel "frequency (Hz)"
set ylabel "iout noise (pA/sqrt(Hz))"
set grid xtics ytics mxtics mytics
set key bottom left box opaque Left reverse
set arrow from %1$g, graph 0 to %1$g, graph 1 nohead dashtype 3 linecolor rgb "gray40"
set arrow from 2*%1$g, graph 0 to 2*%1$g, graph 1 nohead dashtype 2 linecolor rgb "gray40"
set label "fc" at %1$g, graph 0.95 offset -2.5,0
set label "2 fc" at 2*%1$g, graph 0.95 offset -4,0
plot "@DATA@" using 1:2 with lines linecolor rgb "#d62728" \
     title "%2$.0f pA rms from 10 Hz to 2 fc, dynamic range %3$.2f dB"
} $fc [dict get $figures noise_pa] [dict get $figures dr_db]]]]
}

# COMMAND LINE
proc plots::command {args} {
    variable root
    if {[llength $args] != 3} {
        error "usage: tclsh doc/plots.tcl RUNS DATA_FOLDER PNG_FOLDER"
    }
    lassign $args runs data target
    file mkdir $data
    set codes [codes [file join $root benches settings.sp]]
    set limits [file join $root signoff pellogfilter.limits.toml]
    set made [list \
        [sweep $runs $data $limits $codes] \
        [response $runs $data $codes] \
        [wake $runs $data] \
        [noise $runs $data $codes]]
    file mkdir $target
    set lines {}
    foreach path $made {
        set copy [file join $target [file tail $path]]
        file copy -force $path $copy
        lappend lines "$copy [file size $copy] bytes"
    }
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vectors::main [info script] plots::command $::argv
}
