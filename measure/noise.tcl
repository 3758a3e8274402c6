source [file join [file dirname [file normalize [info script]]] vectors.tcl]

namespace eval noise {}

# INTEGRATION
# Trapezoid on the squared density against linear frequency, with the band edges
# interpolated the same way. Returns the rms in the density's unit times sqrt(Hz).
proc noise::integrate {data low high} {
    set path [dict get $data file]
    set low [vectors::positive $low "the lower band edge"]
    set high [vectors::positive $high "the upper band edge"]
    if {$low >= $high} {
        error "the band must rise, $low Hz to $high Hz"
    }
    set frequency [vectors::column $data 0]
    set density [vectors::signal $data 1]
    if {$low < [lindex $frequency 0] || $high > [lindex $frequency end]} {
        error "$path: band $low to $high Hz is outside the data\
            ([lindex $frequency 0] to [lindex $frequency end] Hz)"
    }
    set power {}
    foreach f $frequency value $density {
        if {$value < 0} {
            error "$path: negative noise density at $f Hz"
        }
        lappend power [expr {$value * $value}]
    }

    # BAND EDGES AND INNER POINTS
    set points [list [list $low [vectors::interpolate $frequency $power $low]]]
    foreach f $frequency p $power {
        if {$f > $low && $f < $high} {
            lappend points [list $f $p]
        }
    }
    lappend points [list $high [vectors::interpolate $frequency $power $high]]

    set sum 0.0
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points $k-1] f0 p0
        lassign [lindex $points $k] f1 p1
        set sum [expr {$sum + 0.5 * ($p0 + $p1) * ($f1 - $f0)}]
    }
    return [expr {sqrt($sum)}]
}

proc noise::dynamic_range_db {signal noise} {
    set signal [vectors::positive $signal "the signal rms"]
    if {$noise <= 0} {
        error "no noise in the band, the dynamic range is undefined"
    }
    return [expr {20 * log10($signal / $noise)}]
}

# DEVICE SHARES
# The output-noise lines of a .noise summary plot as `print all` writes them, each an rms
# value over the band: onoise_total, every device (onoise_total.m.xdut.xcore.xm1.msky130_...,
# onoise_total_r.xdut.xbias.xres_0.x0.rbody, onoise_total_rfront) and its mechanisms, named
# after the device with a dot or an underscore (.1overf and .id of BSIM4, _thermal and _1overf
# of a resistor, _id and _rs of a diode). Squares add. Flicker is the 1overf term and white
# noise every other one, the channel's shot or thermal noise and its parasitic resistors.
# Returns a dict of total and devices, each device name to a dict of block, total, flicker
# and white. A device without mechanisms is all unsplit, and its white share is zero.
proc noise::summary {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {![string match onoise* $line]} {
            continue
        }
        if {![regexp {^(onoise_total\S*)\s*=\s*(\S+)$} $line -> key value]} {
            error "$path line $row: not a noise value (\"$line\")"
        }
        if {[dict exists $values $key]} {
            error "$path line $row: $key is given twice"
        }
        set value [vectors::number $value "$key in $path"]
        if {$value < 0} {
            error "$path line $row: negative noise for $key"
        }
        dict set values $key $value
    }
    if {![dict exists $values onoise_total]} {
        error "$path: no onoise_total"
    }
    set total [dict get $values onoise_total]
    dict unset values onoise_total

    # MECHANISMS UNDER THEIR DEVICES
    # A key is a mechanism when the key before its last dot or underscore is a device.
    set mechanisms {}
    dict for {key value} $values {
        foreach separator {. _} {
            set cut [string last $separator $key]
            if {$cut > 0 && [dict exists $values [string range $key 0 $cut-1]]} {
                dict set mechanisms $key [list [string range $key 0 $cut-1] \
                    [string range $key $cut+1 end]]
                break
            }
        }
    }
    set devices {}
    dict for {key value} $values {
        if {![dict exists $mechanisms $key]} {
            dict set devices $key [dict create total $value flicker 0.0 white 0.0 split 0]
        }
    }
    if {![dict size $devices]} {
        error "$path: no device contributions"
    }
    dict for {key entry} $mechanisms {
        lassign $entry device mechanism
        set share [expr {[dict get $values $key] ** 2}]
        set cause [expr {$mechanism eq "1overf" ? "flicker" : "white"}]
        dict set devices $device $cause [expr {[dict get $devices $device $cause] + $share}]
        dict set devices $device split 1
    }

    # CHECKS AND NAMES
    set result {}
    set power 0.0
    dict for {key device} $devices {
        set rms [dict get $device total]
        set power [expr {$power + $rms * $rms}]
        set flicker [expr {sqrt([dict get $device flicker])}]
        set white [expr {sqrt([dict get $device white])}]
        if {[dict get $device split]} {
            set parts [expr {sqrt($flicker ** 2 + $white ** 2)}]
            if {abs($parts - $rms) > 1e-3 * $rms + 1e-18} {
                error "$path: the mechanisms of $key add to $parts, not its $rms"
            }
        }
        lassign [device $key] name block
        if {[dict exists $result $name]} {
            error "$path: two devices named $name"
        }
        dict set result $name [dict create block $block total $rms flicker $flicker \
            white $white split [dict get $device split]]
    }
    if {abs(sqrt($power) - $total) > 1e-3 * $total + 1e-18} {
        error "$path: the devices add to [expr {sqrt($power)}], not onoise_total $total"
    }
    return [dict create total $total devices $result]
}

# A device's name inside plf_filter, or its bench name, and its block.
proc noise::device {key} {
    regsub {^onoise_total[._]} $key {} name
    regsub {^[mr]\.} $name {} name
    regsub {\.msky130_fd_pr__\S+$} $name {} name
    if {[regexp {^xdut\.([^.]+)\.(.+)$} $name -> block inner]} {
        return [list $block.$inner $block]
    }
    if {[regexp {^xdut\.(.+)$} $name -> inner]} {
        return [list $inner plf_filter]
    }
    return [list $name bench]
}

# TERMINALS
# Drain, gate and source nets of every transistor in SPICE netlists, by subcircuit and
# instance, so that the renumbered devices of an extracted block can be told apart. A block
# instance in the top subcircuit leads to its own subcircuit. Returns a dict of
# block.instance to the nets.
proc noise::terminals {paths {top plf_filter}} {
    set instances {}
    set subcircuit {}
    foreach path $paths {
        if {![file exists $path]} {
            error "$path: no such file"
        }
        set channel [open $path]
        set text [string map [list "\n+" " "] [read $channel]]
        close $channel
        foreach line [split [string tolower $text] \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[lindex $words 0] eq ".subckt"} {
                set subcircuit [lindex $words 1]
            } elseif {[lindex $words 0] eq ".ends"} {
                set subcircuit {}
            } elseif {[string match x* [lindex $words 0]] && $subcircuit ne ""} {
                set nets [lmap word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    set word
                }]
                dict set instances $subcircuit [lindex $words 0] $nets
            }
        }
    }
    set result {}
    if {![dict exists $instances $top]} {
        return $result
    }
    dict for {block nets} [dict get $instances $top] {
        set cell [lindex $nets end]
        if {![dict exists $instances $cell]} {
            continue
        }
        dict for {instance inner} [dict get $instances $cell] {
            if {[string match sky130_fd_pr__*fet* [lindex $inner end]]} {
                dict set result $block.$instance [lrange $inner 0 2]
            }
        }
    }
    return $result
}

# LISTING
# The total, the blocks, and the largest devices by share, each with its flicker and white
# parts in pA rms, then what the largest leave out, by block. Parallel units of one device
# are listed as one, with their count: units with the same drain, gate and source where the
# terminals name them (a drawn device's fingers included), else names that differ only in a
# last _N.
proc noise::listing {summary {count 25} {terminals {}}} {
    set count [vectors::whole $count "the number of devices listed"]
    set devices [dict get $summary devices]
    set order [ranked $devices [dict keys $devices]]

    # UNITS OF ONE DEVICE
    set units {}
    foreach name [lsort $order] {
        if {[dict exists $terminals $name]} {
            lassign [dict get $terminals $name] drain gate source
            set key "[dict get $devices $name block] $gate [lsort [list $drain $source]]"
        } else {
            regsub {_[0-9]+$} $name {} key
        }
        dict lappend units $key $name
    }
    set groups {}
    dict for {key names} $units {
        dict set groups [lindex $names 0] $names
    }
    set leaders [ranked $devices [dict keys $groups] $groups]

    set format "  %-44s %8.1f %8.1f %8.1f"
    set lines [list "output noise from 10 Hz to 2 fc in pA rms, white for shot and thermal noise"]
    lappend lines [format "%-46s %8s %8s %8s" "" total flicker white]
    lappend lines [line $format "all [llength $order] devices" [pick $devices $order]]
    set unsplit [lmap name $order {
        if {[dict get $devices $name split]} continue
        set name
    }]
    if {[llength $unsplit]} {
        lappend lines [line $format "of it without a split, [llength $unsplit]" \
            [pick $devices $unsplit]]
    }
    lappend lines "by block"
    foreach {block names} [blocks $devices $order] {
        lappend lines [line $format $block [pick $devices $names]]
    }
    lappend lines "largest [expr {min($count, [llength $leaders])}] devices"
    set rest {}
    set index 0
    foreach leader $leaders {
        set names [dict get $groups $leader]
        if {[incr index] > $count} {
            lappend rest {*}$names
            continue
        }
        set label $leader
        if {[llength $names] > 1} {
            append label " x[llength $names]"
        }
        if {[dict exists $terminals $leader]} {
            append label " ([join [dict get $terminals $leader]])"
        }
        lappend lines [line $format $label [pick $devices $names]]
    }
    if {[llength $rest]} {
        lappend lines [line $format "the other [llength $rest] devices" [pick $devices $rest]]
        foreach {block names} [blocks $devices $rest] {
            lappend lines [line $format "  in $block, [llength $names]" [pick $devices $names]]
        }
    }
    return $lines
}

# Names by falling share, the first name first among equal shares. With groups, each name
# stands for its group's devices.
proc noise::ranked {devices names {groups {}}} {
    set rows {}
    foreach name $names {
        set members [expr {[dict exists $groups $name] ? [dict get $groups $name] : [list $name]}]
        lappend rows [list $name [lindex [pick $devices $members] 0]]
    }
    return [lmap row [lsort -real -decreasing -index 1 [lsort -index 0 $rows]] {lindex $row 0}]
}

# Root sums of squares of some devices: total, flicker and white.
proc noise::pick {devices names} {
    set sums {0.0 0.0 0.0}
    foreach name $names {
        set index 0
        foreach part {total flicker white} {
            lset sums $index [expr {[lindex $sums $index] + [dict get $devices $name $part] ** 2}]
            incr index
        }
    }
    return [lmap sum $sums {expr {sqrt($sum)}}]
}

# Block and device names, the blocks in order of their share.
proc noise::blocks {devices names} {
    set members {}
    foreach name $names {
        dict lappend members [dict get $devices $name block] $name
    }
    set rows {}
    dict for {block list} $members {
        lappend rows [list $block [lindex [pick $devices $list] 0]]
    }
    set result {}
    foreach row [lsort -real -decreasing -index 1 [lsort -index 0 $rows]] {
        lappend result [lindex $row 0] [dict get $members [lindex $row 0]]
    }
    return $result
}

proc noise::line {format label sums} {
    return [format $format $label {*}[lmap sum $sums {expr {$sum * 1e12}}]]
}

# COMMAND LINE
proc noise::command {args} {
    if {[llength $args] < 3 || [llength $args] > 4} {
        error "usage: tclsh noise.tcl FILE LOW_HZ HIGH_HZ ?SIGNAL_RMS_A?"
    }
    lassign $args path low high signal
    set data [vectors::read $path 2 2]
    set rms [integrate $data $low $high]
    set lines [list [vectors::figure noise_pa [expr {$rms * 1e12}]]]
    if {$signal ne ""} {
        lappend lines [vectors::figure dr_db [dynamic_range_db $signal $rms]]
    }
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vectors::main [info script] noise::command $::argv
}
