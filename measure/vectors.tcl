namespace eval vectors {
    # Decimal only, because scan and expr accept hex, nan and inf.
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# READING
proc vectors::read {path {minimum 2} {maximum {}}} {
    variable number
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: not a readable file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string map [list \r ""] $text] \n]
    set first -1
    foreach line $lines {
        incr first
        if {[string trim $line] ne ""} {
            break
        }
    }
    if {[string trim [lindex $lines $first]] eq ""} {
        error "$path: empty file"
    }

    # HEADER
    set names [regexp -all -inline {\S+} [lindex $lines $first]]
    set numeric 1
    foreach name $names {
        if {![regexp $number $name]} {
            set numeric 0
        }
    }
    if {$numeric} {
        error "$path: no header line (line [expr {$first + 1}] holds numbers)"
    }
    set count [llength $names]
    if {$count < $minimum || ($maximum ne "" && $count > $maximum)} {
        if {$maximum eq $minimum} {
            set wanted "exactly $minimum"
        } elseif {$maximum eq ""} {
            set wanted "at least $minimum"
        } else {
            set wanted "$minimum to $maximum"
        }
        error "$path: header has $count columns, $wanted expected"
    }

    # ROWS
    set columns [lrepeat $count {}]
    set rows 0
    set blank 0
    set previous {}
    for {set index [expr {$first + 1}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        set row [expr {$index + 1}]
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            set blank $row
            continue
        }
        if {$blank} {
            error "$path line $blank: blank line inside the data (a second block?)"
        }
        if {[llength $fields] != $count} {
            error "$path line $row: [llength $fields] fields, the header has $count"
        }
        set values {}
        set position 0
        foreach field $fields {
            incr position
            if {![regexp $number $field]} {
                error "$path line $row: field $position is not a number ($field)"
            }
            lappend values [scan $field %lf]
        }
        set scale [lindex $values 0]
        if {$previous ne "" && $scale <= $previous} {
            error "$path line $row: scale does not increase ($scale after $previous)"
        }
        set previous $scale
        for {set column 0} {$column < $count} {incr column} {
            lset columns $column end+1 [lindex $values $column]
        }
        incr rows
    }
    if {$rows == 0} {
        error "$path: header without data"
    }
    return [dict create file $path names $names columns $columns]
}

# Column 0 is the scale and column 1 the first vector after it, as named to wrdata.
proc vectors::position {data which} {
    set names [dict get $data names]
    set found [lsearch -all -exact $names $which]
    if {[llength $found] > 1} {
        error "[dict get $data file]: column name $which is not unique, give its position"
    }
    if {[llength $found] == 1} {
        return $found
    }
    if {![regexp {^[0-9]+$} $which] || [scan $which %d] >= [llength $names]} {
        error "[dict get $data file]: no column $which (names [join $names {, }])"
    }
    return [scan $which %d]
}

proc vectors::column {data which} {
    return [lindex [dict get $data columns] [position $data $which]]
}

# As column, for a measured vector, so the scale is refused.
proc vectors::signal {data which} {
    set position [position $data $which]
    if {$position == 0} {
        error "[dict get $data file]: column $which is the scale, not a signal"
    }
    return [lindex [dict get $data columns] $position]
}

# WRITING
proc vectors::write {path names columns} {
    set channel [open $path w]
    puts $channel " [join [lmap name $names {format %-15s $name}] { }]"
    set rows [llength [lindex $columns 0]]
    for {set row 0} {$row < $rows} {incr row} {
        puts $channel " [join [lmap column $columns {format %15.8e [lindex $column $row]}] { }]"
    }
    close $channel
    return $path
}

# INTERPOLATION
# Index k of the interval scale(k) <= x <= scale(k+1), by bisection.
proc vectors::interval {scale x} {
    set low 0
    set high [expr {[llength $scale] - 1}]
    if {$high < 1 || $x < [lindex $scale 0] || $x > [lindex $scale end]} {
        error "$x is outside the data ([lindex $scale 0] to [lindex $scale end])"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $scale $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc vectors::interpolate {scale values x} {
    set k [interval $scale $x]
    set x0 [lindex $scale $k]
    set x1 [lindex $scale $k+1]
    set y0 [lindex $values $k]
    set y1 [lindex $values $k+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Uniform samples start + n (stop - start) / count for n = 0 .. count-1.
proc vectors::resample {scale values start stop count} {
    set samples {}
    set k [interval $scale $start]
    set last [expr {[llength $scale] - 2}]
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {$start + ($stop - $start) * $n / double($count)}]
        while {$k < $last && [lindex $scale $k+1] < $x} {
            incr k
        }
        set x0 [lindex $scale $k]
        set x1 [lindex $scale $k+1]
        set y0 [lindex $values $k]
        set y1 [lindex $values $k+1]
        lappend samples [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
    }
    return $samples
}

# ARGUMENTS
proc vectors::number {value what} {
    variable number
    if {![regexp $number $value]} {
        error "$what must be a number, not \"$value\""
    }
    return [scan $value %lf]
}

proc vectors::positive {value what} {
    set value [number $value $what]
    if {$value <= 0} {
        error "$what must be above zero, not $value"
    }
    return $value
}

proc vectors::whole {value what {minimum 1}} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] < $minimum} {
        error "$what must be a whole number of at least $minimum, not \"$value\""
    }
    return [scan $value %d]
}

# COMMAND LINE
proc vectors::figure {name value} {
    variable number
    if {[catch {format %.6g $value} text] || ![regexp $number $text]} {
        error "$name came out as $value"
    }
    return "$name = $text"
}

# Prints every line or none, so a failed figure never leaves the others behind.
proc vectors::main {script command arguments} {
    if {[catch {{*}$command {*}$arguments} lines]} {
        puts stderr "error: [file tail $script]: $lines"
        exit 1
    }
    puts [join $lines \n]
    exit 0
}

proc vectors::command {args} {
    if {[llength $args] != 1} {
        error "usage: tclsh vectors.tcl FILE"
    }
    set data [read [lindex $args 0]]
    set scale [column $data 0]
    return [list \
        [figure columns [llength [dict get $data names]]] \
        [figure rows [llength $scale]] \
        [figure scale_first [lindex $scale 0]] \
        [figure scale_last [lindex $scale end]]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vectors::main [info script] vectors::command $::argv
}
