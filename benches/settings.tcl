# Writes benches/settings.sp from the figures that the sweep bench printed at tt.
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/settings.tcl SWEEP_POST_LOG"
    exit 2
}
set channel [open [lindex $argv 0]]
set text [read $channel]
close $channel

foreach name {code16k code4k} {
    if {![regexp -line "^$name = (\[0-9\]+)\$" $text -> value($name)]} {
        puts stderr "error: settings.tcl: no $name in [lindex $argv 0]"
        exit 1
    }
}
set run [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
puts "* FIXED CODES"
puts "* Written by benches/settings.tcl from `make sweep` (signoff sim, sweep bench, tt, schematic) on $run."
puts "* Used unchanged at every corner."
puts ".param code16k = $value(code16k)"
puts ".param code4k = $value(code4k)"
