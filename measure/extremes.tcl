source [file join [file dirname [file normalize [info script]]] vectors.tcl]

namespace eval extremes {}

# SELECTION
# Takes setting and value pairs and returns {setting value} of the pick. The first
# of equal values stands.
proc extremes::pick {pairs sense} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "expected setting and value pairs, got \"$pairs\""
    }
    set seen {}
    set best {}
    foreach {setting value} $pairs {
        if {$setting in $seen} {
            error "setting $setting is given twice"
        }
        lappend seen $setting
        set value [vectors::number $value "the figure of $setting"]
        if {$best eq ""
                || ($sense eq "lowest" && $value < [lindex $best 1])
                || ($sense eq "highest" && $value > [lindex $best 1])
                || ($sense eq "farthest" && abs($value) > abs([lindex $best 1]))} {
            set best [list $setting $value]
        }
    }
    return $best
}

proc extremes::lowest {pairs} {
    return [pick $pairs lowest]
}

proc extremes::highest {pairs} {
    return [pick $pairs highest]
}

# Farthest from zero, either sign, for a figure held inside a band around zero.
proc extremes::farthest {pairs} {
    return [pick $pairs farthest]
}

# COMMAND LINE
# The settings are printed without an equals sign, so they never read as figures.
proc extremes::command {args} {
    if {[llength $args] < 2} {
        error "usage: tclsh extremes.tcl FIGURE SETTING=VALUE ?SETTING=VALUE ...?"
    }
    set args [lassign $args figure]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $figure]} {
        error "figure must be a name of letters, digits and underscores, not \"$figure\""
    }
    set pairs {}
    foreach argument $args {
        if {![regexp {^([^=]+)=(.*)$} $argument -> setting value]} {
            error "expected SETTING=VALUE, got \"$argument\""
        }
        lappend pairs $setting $value
    }
    lassign [lowest $pairs] low_setting low_value
    lassign [highest $pairs] high_setting high_value
    return [list \
        [vectors::figure ${figure}_min $low_value] \
        [vectors::figure ${figure}_max $high_value] \
        "${figure}_min from $low_setting" \
        "${figure}_max from $high_setting"]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vectors::main [info script] extremes::command $::argv
}
