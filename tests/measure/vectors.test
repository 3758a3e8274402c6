package require tcltest 2.5
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root measure vectors.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_vectors_[pid]]
file mkdir $folder

proc case {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set good [case good.dat " time v(a) i(vout)\n 0.0 1.0 -2e-9\n 1e-6 1.5 -3e-9\n 2e-6 2.5 -4.5e-9\n\n"]

# READING
test vectors-1.1 {columns come back in order} -body {
    set data [vectors::read $good]
    list [dict get $data names] [vectors::column $data 0] [vectors::column $data 2]
} -result {{time v(a) i(vout)} {0.0 1e-6 2e-6} {-2e-9 -3e-9 -4.5e-9}}

test vectors-1.2 {column by name and by position after the scale} -body {
    set data [vectors::read $good]
    expr {[vectors::column $data i(vout)] eq [vectors::column $data 2]
        && [vectors::column $data 1] eq {1.0 1.5 2.5}}
} -result 1

test vectors-1.3 {the scale is refused as a signal} -body {
    vectors::signal [vectors::read $good] time
} -returnCodes error -match glob -result {*is the scale*}

test vectors-1.4 {an unknown column is refused} -body {
    vectors::column [vectors::read $good] 3
} -returnCodes error -match glob -result {*no column 3*}

test vectors-1.5 {a repeated name needs its position} -body {
    set path [case complex.dat " frequency i(vs) i(vs)\n 10 1 0\n 20 1 -0.1\n"]
    vectors::column [vectors::read $path] i(vs)
} -returnCodes error -match glob -result {*not unique*}

test vectors-1.6 {column count outside the expected range} -body {
    vectors::read $good 2 2
} -returnCodes error -match glob -result {*header has 3 columns, exactly 2 expected*}

test vectors-1.7 {written file reads back} -body {
    set path [vectors::write [file join $folder written.dat] {time x} {{0 1e-6 2e-6} {0.25 -0.5 0.75}}]
    vectors::column [vectors::read $path] x
} -result {0.25 -0.5 0.75}

# BROKEN FILES
test vectors-2.1 {missing file} -body {
    vectors::read [file join $folder absent.dat]
} -returnCodes error -match glob -result {*no such file*}

test vectors-2.2 {empty file} -body {
    vectors::read [case empty.dat ""]
} -returnCodes error -match glob -result {*empty file*}

test vectors-2.3 {blank lines only} -body {
    vectors::read [case blank.dat "\n  \n\n"]
} -returnCodes error -match glob -result {*empty file*}

test vectors-2.4 {header without data} -body {
    vectors::read [case header.dat " time i(vout)\n"]
} -returnCodes error -match glob -result {*header without data*}

test vectors-2.5 {data without header} -body {
    vectors::read [case headless.dat " 0 1\n 1 2\n"]
} -returnCodes error -match glob -result {*no header line*}

test vectors-2.6 {non-numeric field} -body {
    vectors::read [case word.dat " time i(vout)\n 0 1\n 1 abc\n"]
} -returnCodes error -match glob -result {*line 3: field 2 is not a number (abc)*}

test vectors-2.7 {nan is not a number} -body {
    vectors::read [case nan.dat " time i(vout)\n 0 1\n 1 nan\n"]
} -returnCodes error -match glob -result {*field 2 is not a number (nan)*}

test vectors-2.8 {row with a missing column} -body {
    vectors::read [case short.dat " time i(vout)\n 0 1\n 1\n"]
} -returnCodes error -match glob -result {*line 3: 1 fields, the header has 2*}

test vectors-2.9 {row with an extra column} -body {
    vectors::read [case long.dat " time i(vout)\n 0 1\n 1 2 3\n"]
} -returnCodes error -match glob -result {*line 3: 3 fields*}

test vectors-2.10 {repeated scale} -body {
    vectors::read [case repeated.dat " time i(vout)\n 0 1\n 1e-6 2\n 1e-6 3\n"]
} -returnCodes error -match glob -result {*line 4: scale does not increase*}

test vectors-2.11 {falling scale} -body {
    vectors::read [case falling.dat " time i(vout)\n 0 1\n 2e-6 2\n 1e-6 3\n"]
} -returnCodes error -match glob -result {*scale does not increase*}

test vectors-2.12 {second block after a blank line} -body {
    vectors::read [case blocks.dat " time i(vout)\n 0 1\n 1 2\n\n 0 1\n 1 2\n"]
} -returnCodes error -match glob -result {*blank line inside the data*}

test vectors-2.13 {committed garbled case, a row cut off mid-write} -body {
    vectors::read [file join $root tests cases garbled_ac_truncated_row.dat] 3 3
} -returnCodes error -match glob -result {*line 8: field 3 is not a number (-)*}

# ARGUMENTS
test vectors-3.1 {a period count must be whole} -body {
    vectors::whole 2.5 "the number of periods"
} -returnCodes error -match glob -result {*whole number*}

test vectors-3.2 {hex is not a number} -body {
    vectors::number 0x10 "the final level"
} -returnCodes error -match glob -result {*must be a number*}

# COMMAND LINE
test vectors-4.1 {command line prints the shape} -body {
    exec [info nameofexecutable] [file join $root measure vectors.tcl] $good
} -result "columns = 3\nrows = 3\nscale_first = 0\nscale_last = 2e-06"

# Every script fails loudly on a missing, an empty and a garbled file, with nothing on stdout.
set scripts {
    vectors.tcl {}
    response.tcl {low}
    distortion.tcl {1 1000 2}
    settling.tcl {1 1e-5 4e-7}
    noise.tcl {10 1e4 1.41e-7}
    gain.tcl {1 5000 2e-7}
}
set inputs [list \
    missing [file join $folder absent.dat] \
    empty [case empty.dat ""] \
    garbled [file join $root tests cases garbled_ac_truncated_row.dat]]
set number 0
foreach {script arguments} $scripts {
    foreach {kind path} $inputs {
        test vectors-5.[incr number] "$script refuses a $kind file" -body {
            set errors [file join $folder stderr.txt]
            set status [catch {
                exec [info nameofexecutable] [file join $root measure $script] $path {*}$arguments 2> $errors
            } output options]
            list $status [lindex [dict get $options -errorcode] 0] $output \
                [regexp {^error: \S+\.tcl: } [contents $errors]]
        } -result {1 CHILDSTATUS {child process exited abnormally} 1}
    }
}

file delete -force $folder
cleanupTests
