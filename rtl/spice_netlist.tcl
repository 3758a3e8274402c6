set verilog_file [expr {$argc > 0 ? [lindex $argv 0] : "build/plf_seq.v"}]
set spice_file   [expr {$argc > 1 ? [lindex $argv 1] : "build/plf_seq.sp"}]
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set expected_ports {vccd vss clk rst_n wake count0 count1 count2 count3 count4 count5 count6
                    count7 pd pd_n pre pre_n preset preset_n ready}

proc fail {message} {
  puts stderr "spice_netlist: $message"
  exit 1
}

proc read_text {path} {
  if {[catch {open $path r} channel]} {fail "can't read $path"}
  set text [read $channel]
  close $channel
  return $text
}

# Bus bits become plain names (count[3] to count3), the names the subcircuit's ports need.
proc node_name {expression} {
  set expression [string trim $expression]
  if {[regexp {^\\(\S+)$} $expression -> escaped]} {set expression $escaped}
  if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\[([0-9]+)\]$} $expression -> base bit]} {
    return $base$bit
  }
  if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $expression]} {return $expression}
  fail "can't translate the connection '$expression'"
}

# KIT PIN ORDER
set subckt_pins [dict create]
set spice_text [string map {"\n+" " "} [read_text $kit/spice/sky130_fd_sc_hd.spice]]
foreach line [split $spice_text "\n"] {
  if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
    dict set subckt_pins $cell [regexp -all -inline {\S+} $pins]
  }
}

# KIT PIN DIRECTIONS
set outputs [dict create]
set cell ""
foreach line [split [read_text $kit/verilog/sky130_fd_sc_hd__blackbox.v] "\n"] {
  if {[regexp {^\s*module\s+(\w+)} $line -> cell]} continue
  if {$cell ne "" && [regexp {^\s*output\s+(\w+)\s*;} $line -> pin]} {
    dict lappend outputs $cell $pin
  }
}

# PARSE
set text [read_text $verilog_file]
regsub -all {/\*.*?\*/} $text "" text
regsub -all {//[^\n]*} $text "" text

set module ""
set port_order {}
set port_width [dict create]
set instances {}
foreach statement [split $text ";"] {
  set statement [string trim [regsub -all {\s+} $statement " "]]
  if {$statement eq "" || $statement eq "endmodule"} continue
  if {[regexp {^endmodule\s*(.*)$} $statement -> rest]} {set statement [string trim $rest]}
  if {$statement eq ""} continue
  if {[regexp {^module (\S+) ?\((.*)\)$} $statement -> name ports]} {
    if {$module ne ""} {fail "more than one module in $verilog_file"}
    set module $name
    set port_order [regexp -all -inline {[^ ,]+} $ports]
  } elseif {[regexp {^(input|output) (?:\[([0-9]+):([0-9]+)\] )?(\S+)$} $statement -> - high low name]} {
    if {$high eq ""} {set high 0; set low 0}
    if {$low > $high} {fail "descending bus $name"}
    dict set port_width $name [list $high $low]
  } elseif {[regexp {^wire (?:\[[0-9]+:[0-9]+\] )?\S+$} $statement]} {
    continue
  } elseif {[regexp {^(\S+) (\S+) ?\((.*)\)$} $statement -> cell instance connections]} {
    if {![dict exists $subckt_pins $cell]} {fail "$instance: $cell is no cell of the kit's SPICE"}
    set pins [dict create]
    foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $connections] {
      if {[string trim $net] ne ""} {dict set pins $pin [node_name $net]}
    }
    set stripped [regsub -all {\.\w+\([^()]*\)} $connections ""]
    if {[string trim [string map {, ""} $stripped]] ne ""} {
      fail "$instance: can't translate the connections '$connections'"
    }
    lappend instances [list $instance $cell $pins]
  } else {
    fail "can't translate '$statement'"
  }
}
if {$module ne "plf_seq"} {fail "no module plf_seq in $verilog_file"}

# PORTS
set ports {vccd vss}
foreach name $port_order {
  if {![dict exists $port_width $name]} {fail "port $name has no direction"}
  lassign [dict get $port_width $name] high low
  if {$high == 0 && $low == 0} {
    lappend ports $name
  } else {
    for {set bit $low} {$bit <= $high} {incr bit} {lappend ports $name$bit}
  }
}
# Synthesis may move a port that it buffers, so the set is checked and the planned order kept.
if {[lsort $ports] ne [lsort $expected_ports]} {fail "ports are [join $ports], not [join $expected_ports]"}
set ports [join $expected_ports]

# WRITE
set lines [list ".subckt plf_seq $ports"]
foreach entry $instances {
  lassign $entry instance cell pins
  set nodes {}
  foreach pin [dict get $subckt_pins $cell] {
    switch -- $pin {
      VPWR - VPB {lappend nodes vccd}
      VGND - VNB {lappend nodes vss}
      default {
        if {[dict exists $pins $pin]} {
          lappend nodes [dict get $pins $pin]
          dict unset pins $pin
        } elseif {[dict exists $outputs $cell] && $pin in [dict get $outputs $cell]} {
          lappend nodes unconnected_[node_name $instance]_$pin
        } else {
          fail "$instance: input $pin of $cell is not connected"
        }
      }
    }
  }
  if {[dict size $pins] > 0} {fail "$instance: $cell has no pin [dict keys $pins]"}
  lappend lines "x[node_name $instance] $nodes $cell"
}
lappend lines ".ends plf_seq"

file mkdir [file dirname $spice_file]
set channel [open $spice_file w]
puts $channel [join $lines "\n"]
close $channel
