# DEVICES
# One line a device. MOS nets are drain gate source bulk, capacitor nets top bottom. A MOS
# size gives the total width and, for a wide device, the fingers it is drawn in. A dummy
# has every terminal on vss. The array line holds C1 and C2. Its nets are the top plates of
# C1 and C2 and the shared bottom plate, its size the unit and the grid of active units,
# which a ring of dummy units surrounds.
set devices {
    Xdr_0     nfet     {i_r i_r r vss}        {w 32 l 4 fingers 2}
    Xdr_1     nfet     {i_r i_r r vss}        {w 32 l 4 fingers 2}
    Xdr_2     nfet     {i_r i_r r vss}        {w 32 l 4 fingers 2}
    Xdr_3     nfet     {i_r i_r r vss}        {w 32 l 4 fingers 2}
    Xc1_0     nfet     {out i_r b1 vss}       {w 16 l 2}
    Xc1_1     nfet     {out i_r b1 vss}       {w 16 l 2}
    Xc1_2     nfet     {out i_r b1 vss}       {w 16 l 2}
    Xc1_3     nfet     {out i_r b1 vss}       {w 16 l 2}
    Xdin_0    nfet     {iin iin b2 vss}       {w 16 l 2}
    Xdin_1    nfet     {iin iin b2 vss}       {w 16 l 2}
    Xdin_2    nfet     {iin iin b2 vss}       {w 16 l 2}
    Xdin_3    nfet     {iin iin b2 vss}       {w 16 l 2}
    Xm1       nfet     {m1_drain iin r vss}   {w 34.4 l 4 fingers 2}
    Xda_0     nfet     {i_a i_a b2 vss}       {w 64 l 2 fingers 4}
    Xda_1     nfet     {i_a i_a b2 vss}       {w 64 l 2 fingers 4}
    Xda_2     nfet     {i_a i_a b2 vss}       {w 64 l 2 fingers 4}
    Xda_3     nfet     {i_a i_a b2 vss}       {w 64 l 2 fingers 4}
    Xm2_0     nfet     {p2 i_a b1 vss}        {w 16 l 2}
    Xm2_1     nfet     {p2 i_a b1 vss}        {w 16 l 2}
    Xm2_2     nfet     {p2 i_a b1 vss}        {w 16 l 2}
    Xm2_3     nfet     {p2 i_a b1 vss}        {w 16 l 2}
    Xdb_0     nfet     {i_b i_b b1 vss}       {w 64 l 2 fingers 4}
    Xdb_1     nfet     {i_b i_b b1 vss}       {w 64 l 2 fingers 4}
    Xdb_2     nfet     {i_b i_b b1 vss}       {w 64 l 2 fingers 4}
    Xdb_3     nfet     {i_b i_b b1 vss}       {w 64 l 2 fingers 4}
    Xm3_0     nfet     {m3_drain i_b b2 vss}  {w 16 l 2}
    Xm3_1     nfet     {m3_drain i_b b2 vss}  {w 16 l 2}
    Xm3_2     nfet     {m3_drain i_b b2 vss}  {w 16 l 2}
    Xm3_3     nfet     {m3_drain i_b b2 vss}  {w 16 l 2}
    Xp2d      pfet_lvt {p2 p2 p2d_source vdda} {w 8 l 4}
    Xp2o      pfet_lvt {p2o_drain p2 p2o_source vdda} {w 8 l 4}
    Xlimit_d  pfet_lvt {p2d_source i_core vdda vdda} {w 57.2 l 8 fingers 4}
    Xlimit_o  pfet_lvt {p2o_source i_core vdda vdda} {w 57.2 l 8 fingers 4}
    Xp2off    pfet     {p2 pd_n vdda vdda}    {w 0.42 l 1}
    Xbias     pfet_lvt {i_core i_core vdda vdda} {w 4 l 8}
    Xbiasoff  pfet     {i_core pd_n vdda vdda} {w 0.42 l 1}
    Xsrc_b1   pfet_lvt {yb1 i_core vdda vdda} {w 8 l 8}
    Xsrc_b2   pfet_lvt {yb2 i_core vdda vdda} {w 8 l 8}
    Xsrc_r    pfet_lvt {yr i_core vdda vdda}  {w 8 l 8}
    Xf1_b1a   nfet     {yb1 c1 b1 b1}         {w 20 l 4}
    Xf1_b1b   nfet     {yb1 c1 b1 b1}         {w 20 l 4}
    Xf2_b1    nfet     {b1 yb1 vss vss}       {w 8 l 1}
    Xyoff_b1  nfet     {yb1 pd vss vss}       {w 1 l 0.5}
    Xboost_b1 pfet_lvt {boost_b1 i_core vdda vdda} {w 8 l 2}
    Xboost_b1_on pfet  {yb1 preset_n boost_b1 vdda} {w 1 l 0.5}
    Xf1_b2a   nfet     {yb2 c2 b2 b2}         {w 20 l 4}
    Xf1_b2b   nfet     {yb2 c2 b2 b2}         {w 20 l 4}
    Xf2_b2    nfet     {b2 yb2 vss vss}       {w 8 l 1}
    Xyoff_b2  nfet     {yb2 pd vss vss}       {w 1 l 0.5}
    Xboost_b2 pfet_lvt {boost_b2 i_core vdda vdda} {w 8 l 2}
    Xboost_b2_on pfet  {yb2 preset_n boost_b2 vdda} {w 1 l 0.5}
    Xf1_ra    nfet     {yr vr r r}            {w 20 l 4}
    Xf1_rb    nfet     {yr vr r r}            {w 20 l 4}
    Xf2_r     nfet     {r yr vss vss}         {w 8 l 1}
    Xyoff_r   pfet     {yr pd_n vdda vdda}    {w 1 l 0.5}
    Xboost_r  pfet_lvt {boost_r i_core vdda vdda} {w 8 l 2}
    Xboost_r_on pfet   {yr preset_n boost_r vdda} {w 1 l 0.5}
    Xsleep_b1 nfet     {b1 pd vss vss}        {w 1 l 0.5}
    Xsleep_b2 nfet     {b2 pd vss vss}        {w 1 l 0.5}
    Xpark1    pfet     {c1 pd_n vdda vdda}    {w 0.42 l 1}
    Xpark2    pfet     {c2 pd_n vdda vdda}    {w 0.42 l 1}
    Xpre1     nfet     {c1 pre vpre vss}      {w 8 l 0.5}
    Xpre1p    pfet     {c1 pre_n vpre vdda}   {w 8 l 0.5}
    Xpre2     nfet     {c2 pre vpre vss}      {w 8 l 0.5}
    Xpre2p    pfet     {c2 pre_n vpre vdda}   {w 8 l 0.5}
    Xm1_write nfet     {c2 pre_n m1_drain vss} {w 1 l 0.5}
    Xm1_park  pfet     {m1_drain pre_n vdda vdda} {w 0.42 l 1}
    Xm3_write nfet     {c1 pre_n m3_drain vss} {w 1 l 0.5}
    Xm3_park  pfet     {m3_drain pre_n vdda vdda} {w 0.42 l 1}
    Xp2o_write nfet    {c2 pre_n p2o_drain vss} {w 1 l 0.5}
    Xp2o_park nfet     {p2o_drain pre vss vss} {w 0.42 l 1}
    Xcc_b1    mim      {yb1 vss}              {w 47.5 l 47.5}
    Xcc_b2    mim      {yb2 vss}              {w 47.5 l 47.5}
    Xcc_r     mim      {yr vss}               {w 47.5 l 47.5}
    Xcap      array    {c1 c2 vss}            {w 30.5 l 30.5 columns 8 rows 4}
    Dloop_0   nfet     {vss vss vss vss}      {w 16 l 2}
    Dloop_1   nfet     {vss vss vss vss}      {w 16 l 2}
    Dloop_2   nfet     {vss vss vss vss}      {w 16 l 2}
    Dloop_3   nfet     {vss vss vss vss}      {w 16 l 2}
    Dloop_4   nfet     {vss vss vss vss}      {w 16 l 2}
    Dloop_5   nfet     {vss vss vss vss}      {w 16 l 2}
    Dloop_6   nfet     {vss vss vss vss}      {w 16 l 2}
    Dloop_7   nfet     {vss vss vss vss}      {w 16 l 2}
}

# PLACEMENT
# Rows from the bottom up, each a list of groups from left to right. A group is a well
# (psub, nwell or dnwell) and its devices in order. Each loop pair is common-centroid in
# its group, its diode units mirrored about the group's middle, with a dummy at both ends.
# The input loop sits under the loop of I_C1, with which it shares r.
set rows {
    {
        {psub   Dloop_2 Xdin_0 Xdin_1 Xm1 Xdin_2 Xdin_3 Dloop_3}
        {nwell  Xpark1 Xpre1p Xm3_park Xp2off Xp2d Xp2o Xlimit_d Xlimit_o Xbiasoff Xbias Xsrc_b1 Xboost_b1 Xboost_b1_on Xsrc_b2 Xboost_b2 Xboost_b2_on Xsrc_r Xboost_r Xboost_r_on Xyoff_r Xm1_park Xpre2p Xpark2}
        {psub   Xpre1 Xm3_write Xsleep_b1 Xyoff_b1 Xf2_b1 Xsleep_b2 Xyoff_b2 Xf2_b2 Xf2_r Xm1_write Xp2o_write Xp2o_park Xpre2}
    }
    {
        {psub   Dloop_0 Xdr_0 Xc1_0 Xdr_1 Xc1_1 Xc1_2 Xdr_2 Xc1_3 Xdr_3 Dloop_1}
        {psub   Dloop_4 Xda_0 Xm2_0 Xda_1 Xm2_1 Xm2_2 Xda_2 Xm2_3 Xda_3 Dloop_5}
        {psub   Dloop_6 Xdb_0 Xm3_0 Xdb_1 Xm3_1 Xm3_2 Xdb_2 Xm3_3 Xdb_3 Dloop_7}
        {dnwell Xf1_b1a Xf1_b1b}
        {dnwell Xf1_ra Xf1_rb}
        {dnwell Xf1_b2a Xf1_b2b}
    }
    {
        {psub   Xcc_b1 Xcc_r Xcc_b2}
    }
    {
        {psub   Xcap}
    }
}

# Ports in the schematic's order
set ports {vdda vss pd pd_n pre pre_n preset_n iin out i_r i_a i_b c1 i_core vr vpre}

# RULES AND PITCHES
# Distances in um. Tracks are met3, stubs met2 (MOS) or met4 (MIM), spines met2.
set grid 0.005
set track_pitch 1.0
set track_width 0.5
set stub_width 0.3
set spine_pitch 1.2
set spine_width 0.5
set device_gap 1.0
set cap_gap 3.0
set group_gap 10.0
set channel_margin 1.5
set dnwell_margin 3.0
set ring_margin 4.0

# MIM top plates are contacted on a fifth of their width. Magic counts met4 over the
# plate as capacitance to the bottom plate, 0.084 fF/um2, some 6% more on C1 and C2 at
# full coverage.
set mim_contact 20

# The generator clamps MIM sides to its wmax and lmax, 30 um by default.
set mim_max 60

set models {
    nfet     sky130_fd_pr__nfet_01v8
    pfet     sky130_fd_pr__pfet_01v8
    pfet_lvt sky130_fd_pr__pfet_01v8_lvt
    mim      sky130_fd_pr__cap_mim_m3_1
    array    sky130_fd_pr__cap_mim_m3_1
}

# DRAWING PRIMITIVES
proc on_grid {value} {
    return [format %.3f [expr {round($value / $::grid) * $::grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# li to met2, on a tap ring's li
proc tap_pad {x y} {
    square mcon $x $y 0.17
    square m1 $x $y 0.32
    square via1 $x $y 0.26
    square m2 $x $y 0.32
}

# met1 to met2
proc via1_pad {x y} {
    square m1 $x $y 0.32
    square via1 $x $y 0.26
    square m2 $x $y 0.32
}

# met2 to met3
proc via2_pad {x y} {
    square m2 $x $y 0.38
    square via2 $x $y 0.28
    square m3 $x $y 0.38
}

# met3 to met4
proc via3_pad {x y} {
    square m3 $x $y 0.40
    square via3 $x $y 0.32
    square m4 $x $y 0.40
}

# met4 to met5
proc via4_pad {x y} {
    square m4 $x $y 1.6
    square via4 $x $y 1.18
    square m5 $x $y 1.6
}

# NETLIST OF THE TABLE
foreach {name kind nets size} $devices {
    set device($name,kind) $kind
    set device($name,nets) $nets
    set device($name,size) $size
}

# Terminals, a list of {net x y layer} for each channel. A terminal's stub runs
# from (x, y) up or down to its net's track, in met2 (landing with via2) or met4 (via3).
set terminals [dict create]
proc terminal {channel net x y layer} {
    dict lappend ::terminals $channel [list $net $x $y $layer]
}

# Instance box in um
proc instance_box {name} {
    select cell $name
    set values [box values]
    set result {}
    foreach value $values {lappend result [expr {$value * $::grid}]}
    return $result
}

# DEVICE GENERATION
# Each device is generated at the origin and then moved, so that its box's lower left sits
# at (x, y). Returns the box's width and height. The generator takes a finger's width.
set generated 0
proc fingers {name} {
    if {[dict exists $::device($name,size) fingers]} {
        return [dict get $::device($name,size) fingers]
    }
    return 1
}

proc generate {name} {
    set kind $::device($name,kind)
    set size $::device($name,size)
    set model [dict get $::models $kind]
    incr ::generated
    box [expr {-20000 * $::generated}] -20000 [expr {-20000 * $::generated}] -20000
    if {$kind eq "mim"} {
        magic::gencell sky130::$model $name w [dict get $size w] l [dict get $size l] \
            wmax $::mim_max lmax $::mim_max ccov $::mim_contact
    } else {
        set fingers [fingers $name]
        magic::gencell sky130::$model $name w [expr {[dict get $size w] / double($fingers)}] \
            l [dict get $size l] nf $fingers guard 1 topc 1 botc 1
    }
    lassign [instance_box $name] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc place {name x y} {
    select cell $name
    move to [on_grid $x]um [on_grid $y]um
    select clear
}

# MOS terminals
# The generator centres the fingers on its origin. Neighbouring fingers share a diffusion
# contact, so the contacts stand L + 0.29 apart, drains on the even ones counted from the
# left and sources on the odd ones. Gate contacts sit above and below each finger, the tap
# ring on the box less the well margin. Bulk goes through the tap ring unless it is the
# substrate (vss in psub).
proc mos_terminals {name well row} {
    set kind $::device($name,kind)
    lassign $::device($name,nets) drain gate source bulk
    set fingers [fingers $name]
    set w [expr {[dict get $::device($name,size) w] / double($fingers)}]
    set l [dict get $::device($name,size) l]
    lassign [instance_box $name] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {$l + 0.29}]
    if {$kind eq "nfet"} {set polycont 0.275} else {set polycont 0.32}
    if {$w >= 0.8} {
        set ysd [expr {$yc - $w / 2.0 + 0.2}]
    } else {
        set ysd $yc
    }
    set ygate [expr {$yc + $w / 2.0 + $polycont + 0.06}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$xc + ($k - $fingers / 2.0) * $pitch}]
        if {$k % 2 == 0} {set net $drain} else {set net $source}
        via1_pad $x $ysd
        terminal "$row,below" $net $x $ysd m2
    }
    for {set k 0} {$k < $fingers} {incr k} {
        set x [expr {$xc + ($k + 0.5 - $fingers / 2.0) * $pitch}]
        via1_pad $x $ygate
        terminal "$row,above" $gate $x $ygate m2
    }
    if {!($well eq "psub" && $bulk eq "vss")} {
        set ring_x [expr {$x1 + 0.265}]
        set ring_y [expr {$y1 + 0.265}]
        tap_pad $ring_x $ring_y
        terminal "$row,below" $bulk $ring_x $ring_y m2
    }
}

# MIM terminals
# Top plate through a met4 stub from the middle of its bottom edge, bottom plate through
# the generator's met4 end contact on the right.
proc mim_terminals {name row} {
    lassign $::device($name,nets) top bottom
    lassign [instance_box $name] x1 y1 x2 y2
    set w [dict get $::device($name,size) w]
    set xtop [expr {$x1 + 0.2 + $w / 2.0}]
    set ytop [expr {$y1 + 0.6}]
    rect m4 [expr {$xtop - 0.25}] $ytop [expr {$xtop + 0.25}] [expr {$y1 + 0.8}]
    terminal "$row,below" $top $xtop $ytop m4
    set xbottom [expr {$x2 - 0.26}]
    terminal "$row,below" $bottom $xbottom [expr {$y1 + 0.3}] m4
}

# CAPACITOR ARRAY
# Units on a grid, C1 and C2 alternating unit by unit, a dummy ring around them with its
# top plates shorted to the bottom plate. Bottom plates share one met3 sheet. Each column
# carries a met5 strip for C1 and one for C2, joined by a bus above (C1) and below (C2).
# Returns the array's width and height. Its terminals sit below its lower edge.
proc draw_array {name x0 y0 row} {
    lassign $::device($name,nets) top1 top2 bottom
    set size $::device($name,size)
    set w [dict get $size w]
    set l [dict get $size l]
    set columns [expr {[dict get $size columns] + 2}]
    set rows [expr {[dict get $size rows] + 2}]
    set model [dict get $::models array]

    # one unit, to size the pitch
    box 0 0 0 0
    magic::gencell sky130::$model ${name}_0_0 w $w l $l wmax $::mim_max lmax $::mim_max ccov $::mim_contact
    lassign [instance_box ${name}_0_0] ux1 uy1 ux2 uy2
    set uw [expr {$ux2 - $ux1}]
    set uh [expr {$uy2 - $uy1}]
    set pitch_x [expr {$uw + 2.0}]
    set pitch_y [expr {$uh + 2.0}]

    # buses and sheet
    set bus_low [expr {$y0 + 6.0}]
    set grid_x [expr {$x0 + 6.0}]
    set grid_y [expr {$bus_low + 4.0}]
    set grid_top [expr {$grid_y + $rows * $pitch_y - 2.0}]
    set grid_right [expr {$grid_x + $columns * $pitch_x - 2.0}]
    set bus_high [expr {$grid_top + 4.0}]
    rect m3 [expr {$grid_x - 1.0}] [expr {$grid_y - 1.5}] [expr {$grid_right + 1.0}] [expr {$grid_top + 1.0}]

    for {set column 0} {$column < $columns} {incr column} {
        set xcolumn [expr {$grid_x + $column * $pitch_x + 0.2 + $w / 2.0}]
        set x1strip [expr {$xcolumn - 7.0}]
        set x2strip [expr {$xcolumn + 7.0}]
        rect m5 [expr {$x1strip - 0.8}] [expr {$bus_low + 3.0}] [expr {$x1strip + 0.8}] [expr {$bus_high + 1.0}]
        rect m5 [expr {$x2strip - 0.8}] [expr {$bus_low - 1.0}] [expr {$x2strip + 0.8}] [expr {$bus_high - 3.0}]
        for {set unit_row 0} {$unit_row < $rows} {incr unit_row} {
            set unit ${name}_${column}_${unit_row}
            if {$column > 0 || $unit_row > 0} {
                incr ::generated
                box [expr {-20000 * $::generated}] -20000 [expr {-20000 * $::generated}] -20000
                magic::gencell sky130::$model $unit w $w l $l wmax $::mim_max lmax $::mim_max ccov $::mim_contact
            }
            set ux [expr {$grid_x + $column * $pitch_x}]
            set uy [expr {$grid_y + $unit_row * $pitch_y}]
            place $unit $ux $uy
            set ycenter [expr {$uy + 0.2 + $l / 2.0}]
            set dummy [expr {$column == 0 || $unit_row == 0 || $column == $columns - 1 || $unit_row == $rows - 1}]
            if {$dummy} {
                # top plate to the end contact
                rect m4 $xcolumn [expr {$ycenter - 2.0}] [expr {$ux + $uw - 0.1}] [expr {$ycenter + 2.0}]
            } elseif {($column + $unit_row) % 2 == 0} {
                rect m4 $x1strip [expr {$ycenter - 0.8}] $xcolumn [expr {$ycenter + 0.8}]
                via4_pad $x1strip $ycenter
            } else {
                rect m4 $xcolumn [expr {$ycenter - 0.8}] $x2strip [expr {$ycenter + 0.8}]
                via4_pad $x2strip $ycenter
            }
        }
    }
    # C1 bus above and down the left side, C2 bus below
    set xdown [expr {$grid_x - 4.0}]
    rect m5 [expr {$xdown - 0.8}] [expr {$bus_high - 1.0}] [expr {$grid_right}] [expr {$bus_high + 1.0}]
    rect m5 [expr {$xdown - 0.8}] [expr {$y0 + 0.2}] [expr {$xdown + 0.8}] [expr {$bus_high + 1.0}]
    rect m5 [expr {$grid_x - 1.0}] [expr {$bus_low - 1.0}] [expr {$grid_right}] [expr {$bus_low + 1.0}]
    via4_pad $xdown [expr {$y0 + 1.0}]
    terminal "$row,below" $top1 $xdown [expr {$y0 + 1.0}] m4
    set xc2 [expr {$grid_x + 2.0}]
    via4_pad $xc2 $bus_low
    terminal "$row,below" $top2 $xc2 $bus_low m4
    set xbottom [expr {$grid_x + 10.0}]
    via3_pad $xbottom [expr {$grid_y - 1.0}]
    terminal "$row,below" $bottom $xbottom [expr {$grid_y - 1.0}] m4
    return [list [expr {$grid_right + 1.0 - $x0}] [expr {$bus_high + 1.0 - $y0}]]
}

# LAYOUT
cellname rename (UNNAMED) plf_core
load plf_core
snap internal

# Nets in order of first use, for the spines
set nets {}
foreach net $ports {lappend nets $net}
foreach {name kind netlist size} $devices {
    foreach net $netlist {
        if {$net ni $nets} {lappend nets $net}
    }
}
set spine_left 2.0
set index 0
foreach net $nets {
    set spine_x($net) [expr {$spine_left + $index * $spine_pitch}]
    incr index
}
set area_left [expr {$spine_left + [llength $nets] * $spine_pitch + 4.0}]

# Nets of a row's channels, from its devices' nets before any is placed
proc row_below_nets {row_groups} {
    set result {}
    foreach group $row_groups {
        set well [lindex $group 0]
        foreach name [lrange $group 1 end] {
            set kind $::device($name,kind)
            set nets $::device($name,nets)
            if {$kind in {mim array}} {
                set list $nets
            } else {
                lassign $nets drain gate source bulk
                set list [list $drain $source]
                if {!($well eq "psub" && $bulk eq "vss")} {lappend list $bulk}
            }
            foreach net $list {if {$net ni $result} {lappend result $net}}
        }
        if {$well eq "dnwell" && "vdda" ni $result} {lappend result vdda}
    }
    return $result
}

proc row_above_nets {row_groups} {
    set result {}
    foreach group $row_groups {
        foreach name [lrange $group 1 end] {
            set kind $::device($name,kind)
            if {$kind ni {mim array}} {
                set gate [lindex $::device($name,nets) 1]
                if {$gate ni $result} {lappend result $gate}
            }
        }
    }
    return $result
}

set y_cursor [expr {$ring_margin + 2.0}]
set right_edge 0
set track_y [dict create]
set row_index 0
set wells {}
foreach row_groups $rows {
    set row "r$row_index"

    # channel below
    set below [row_below_nets $row_groups]
    set k 0
    foreach net [lreverse $below] {
        dict set track_y "$row,below" $net [expr {$y_cursor + $k * $track_pitch}]
        incr k
    }
    set row_bottom [expr {$y_cursor + $k * $track_pitch + $channel_margin}]

    # generate, then place left to right, centred on one line
    set sizes [dict create]
    set height 0
    foreach group $row_groups {
        foreach name [lrange $group 1 end] {
            if {$device($name,kind) eq "array"} {continue}
            set wh [generate $name]
            dict set sizes $name $wh
            set height [expr {max($height, [lindex $wh 1])}]
        }
    }
    set x_cursor $area_left
    set array_height 0
    foreach group $row_groups {
        set well [lindex $group 0]
        set group_left $x_cursor
        set inset 0.0
        if {$well eq "dnwell"} {set inset [expr {$dnwell_margin + 1.5}]}
        set x_cursor [expr {$x_cursor + $inset}]
        set group_bottom 1e9
        set group_top -1e9
        foreach name [lrange $group 1 end] {
            if {$device($name,kind) eq "array"} {
                lassign [draw_array $name $x_cursor $row_bottom $row] aw ah
                set array_height $ah
                set x_cursor [expr {$x_cursor + $aw + $cap_gap}]
                continue
            }
            lassign [dict get $sizes $name] dw dh
            if {$device($name,kind) eq "mim"} {
                set y [expr {$row_bottom + 2.0}]
            } else {
                set y [expr {$row_bottom + $dnwell_margin + 0.5 + ($height - $dh) / 2.0}]
            }
            place $name $x_cursor $y
            set group_bottom [expr {min($group_bottom, $y)}]
            set group_top [expr {max($group_top, $y + $dh)}]
            if {$device($name,kind) eq "mim"} {
                set x_cursor [expr {$x_cursor + $dw + $cap_gap}]
            } else {
                set x_cursor [expr {$x_cursor + $dw + $device_gap}]
            }
            if {$device($name,kind) eq "mim"} {
                mim_terminals $name $row
            } else {
                mos_terminals $name $well $row
            }
        }
        set x_cursor [expr {$x_cursor - $device_gap + $inset}]
        if {$well eq "nwell"} {
            rect nwell $group_left $group_bottom $x_cursor $group_top
        } elseif {$well eq "dnwell"} {
            set bx1 [expr {$group_left + 1.5}]
            set by1 [expr {$group_bottom - $dnwell_margin}]
            set bx2 [expr {$x_cursor - 1.5}]
            set by2 [expr {$group_top + $dnwell_margin}]
            box [on_grid $bx1]um [on_grid $by1]um [on_grid $bx2]um [on_grid $by2]um
            sky130::deep_nwell_draw
            set tap_x [expr {$bx1 - 0.03}]
            set tap_y [expr {$by1 - 0.03}]
            tap_pad $tap_x $tap_y
            terminal "$row,below" vdda $tap_x $tap_y m2
            set group_bottom [expr {$by1 - 0.5}]
            set group_top [expr {$by2 + 0.5}]
        }
        set right_edge [expr {max($right_edge, $x_cursor)}]
        set x_cursor [expr {$x_cursor + $group_gap}]
    }
    set row_height [expr {max($height, $array_height)}]
    set row_top [expr {$row_bottom + $row_height + 2.0 * $dnwell_margin}]

    # channel above
    set above [row_above_nets $row_groups]
    set k 0
    foreach net $above {
        dict set track_y "$row,above" $net [expr {$row_top + $channel_margin + $k * $track_pitch}]
        incr k
    }
    set y_cursor [expr {$row_top + $channel_margin + $k * $track_pitch + 2.0}]
    incr row_index
}
set top_y $y_cursor

# ROUTING
# Stubs to tracks, tracks to spines, spines to ports.
set spine_low [dict create]
set spine_high [dict create]
dict for {channel list} $terminals {
    set extent [dict create]
    foreach terminal $list {
        lassign $terminal net x y layer
        set ty [dict get $track_y $channel $net]
        if {$layer eq "m2"} {
            rect m2 [expr {$x - $stub_width / 2.0}] $y [expr {$x + $stub_width / 2.0}] $ty
            via2_pad $x $ty
        } else {
            rect m4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $ty
            via3_pad $x $ty
        }
        if {![dict exists $extent $net] || [dict get $extent $net] < $x} {
            dict set extent $net $x
        }
    }
    dict for {net right} $extent {
        set ty [dict get $track_y $channel $net]
        set sx $spine_x($net)
        rect m3 [expr {$sx - $track_width / 2.0}] [expr {$ty - $track_width / 2.0}] \
            [expr {$right + $track_width / 2.0}] [expr {$ty + $track_width / 2.0}]
        via2_pad $sx $ty
        if {![dict exists $spine_low $net] || [dict get $spine_low $net] > $ty} {dict set spine_low $net $ty}
        if {![dict exists $spine_high $net] || [dict get $spine_high $net] < $ty} {dict set spine_high $net $ty}
    }
}

# SUBSTRATE TIE RING
# Around everything, on vss, whose spine runs down to it.
set ring_x1 [expr {$spine_left - $ring_margin}]
set ring_y1 [expr {$ring_margin * 0.5}]
set ring_x2 [expr {$right_edge + $ring_margin}]
set ring_y2 [expr {$top_y + $ring_margin}]
box [on_grid $ring_x1]um [on_grid $ring_y1]um [on_grid $ring_x2]um [on_grid $ring_y2]um
sky130::subconn_guard_draw
tap_pad $spine_x(vss) $ring_y1
dict set spine_low vss $ring_y1

# SPINES AND PORTS
foreach net $nets {
    if {![dict exists $spine_low $net]} {
        # a port that no device uses keeps a short labelled spine
        dict set spine_low $net $top_y
        dict set spine_high $net $top_y
    }
    set sx $spine_x($net)
    set low [dict get $spine_low $net]
    set high [dict get $spine_high $net]
    if {$net in $ports} {set high [expr {$high + 3.0}]}
    rect m2 [expr {$sx - $spine_width / 2.0}] [expr {$low - 0.25}] [expr {$sx + $spine_width / 2.0}] [expr {$high + 0.25}]
    if {$net in $ports} {
        box [on_grid [expr {$sx - $spine_width / 2.0}]]um [on_grid [expr {$high - 0.5}]]um \
            [on_grid [expr {$sx + $spine_width / 2.0}]]um [on_grid [expr {$high + 0.25}]]um
        label $net c metal2
    }
}
set index 1
foreach net $ports {
    select clear
    set sx $spine_x($net)
    set high [expr {[dict get $spine_high $net] + 3.0}]
    box [on_grid [expr {$sx - $spine_width / 2.0}]]um [on_grid [expr {$high - 0.5}]]um \
        [on_grid [expr {$sx + $spine_width / 2.0}]]um [on_grid [expr {$high + 0.25}]]um
    port make $index
    incr index
}

# WRITE
select clear
file mkdir build/gds
gds write build/gds/plf_core.gds
puts "plf_core: [format %.1f [expr {$ring_x2 - $ring_x1}]] x [format %.1f [expr {$ring_y2 - $ring_y1}]] um"
quit -noprompt
