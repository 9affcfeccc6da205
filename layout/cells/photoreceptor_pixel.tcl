meepa::new_cell photoreceptor_pixel

# floorplan positions
set cells_x 4.3
set bus {vfb 0.5 vss 1.6 vo 2.2 pd 3.0}
set column_rail 4.25
set column_shield 3.55

proc rail_layer {net} {
    if {$net eq "col"} {return metal1}
    return metal2
}

proc center {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# port stub to its track
proc to_track {instname port x} {
    lassign [center [meepa::port_box $instname $port]] px py
    meepa::wire metal2 $px $py $x $py 0.2
    meepa::via 2 $x $py
    return $py
}

# ring to its track
proc ring_to_track {instname port x} {
    lassign [meepa::port_box $instname $port] x1 y1 x2 y2
    meepa::rect metal1 [expr {$x - 0.15}] $y1 [expr {$x1 + 0.5}] $y2
    set y [expr {($y1 + $y2) / 2.0}]
    meepa::via_stack 1 3 $x $y
    return $y
}

# primitive cells
meepa::place_cell photoreceptor_pixel divider_pixel divider 0 0
lassign [meepa::bbox divider] - - divider_right divider_top
meepa::place_cell photoreceptor_pixel compensation_pixel compensation [expr {$divider_right + 0.8}] 0
lassign [meepa::bbox compensation] - - compensation_right
meepa::place_cell photoreceptor_pixel mirror_pixel mirror $cells_x 34.0
meepa::place_cell photoreceptor_pixel element_pixel element $cells_x 28.0 h
meepa::place_cell photoreceptor_pixel row_m1 feedback $cells_x 22.0
meepa::place_cell photoreceptor_pixel row_m2 amplifier $cells_x 14.0
meepa::place_cell photoreceptor_pixel row_select select $cells_x 9.3
meepa::place_cell photoreceptor_pixel row_follower follower $cells_x 4.6

# tracks, outline and rails
set cells_right 0
set cells_top 0
foreach instname {mirror element feedback amplifier} {
    lassign [meepa::bbox $instname] - - right top
    set cells_right [expr {max($cells_right, $right)}]
    set cells_top [expr {max($cells_top, $top)}]
}
set track [dict create vss 0.6 vdd 1.4 pd 2.2 vfb 3.0 vb_left 3.8 \
    vo [meepa::snap [expr {$cells_right + 0.82}]] vb_right [meepa::snap [expr {$cells_right + 1.62}]]]
set width [meepa::snap [expr {max($compensation_right + 0.68, [dict get $track vb_right] + 0.65)}]]
set height [meepa::snap [expr {max($divider_top, $cells_top + 5.09)}]]
set rail [dict create vss [expr {$height - 3.72}] vb [expr {$height - 2.52}] vdd [expr {$height - 1.32}] \
    col $column_rail]

# track reach per net
set reach [dict create]
dict lappend reach vb_left [to_track mirror in [dict get $track vb_left]]
dict lappend reach vo [to_track mirror out [dict get $track vo]]
dict lappend reach vdd [ring_to_track mirror vdd [dict get $track vdd]]
dict lappend reach vfb [to_track element b [dict get $track vfb]]
dict lappend reach vo [to_track element a [dict get $track vo]]
dict lappend reach vfb [to_track feedback g [dict get $track vfb]]
dict lappend reach pd [to_track feedback s [dict get $track pd]]
dict lappend reach vb_right [to_track feedback d [dict get $track vb_right]]
dict lappend reach vss [ring_to_track feedback vss [dict get $track vss]]
dict lappend reach pd [to_track amplifier g [dict get $track pd]]
dict lappend reach vss [to_track amplifier s [dict get $track vss]]
dict lappend reach vo [to_track amplifier d [dict get $track vo]]
dict lappend reach vss [ring_to_track amplifier vss [dict get $track vss]]
dict lappend reach vdd [ring_to_track select vdd [dict get $track vdd]]
dict lappend reach vdd [ring_to_track follower vdd [dict get $track vdd]]

# capacitor ports down to Metal3
proc capacitor_port {instname port {from_right ""}} {
    lassign [meepa::port_box $instname $port] x1 y1 x2 y2
    lassign [center [list $x1 $y1 $x2 $y2]] x y
    # a divider port is taken down at its outer edge, away from the left tracks
    if {$from_right ne ""} {set x [expr {$x2 - $from_right}]}
    set x [meepa::snap $x]
    set y [meepa::snap $y]
    meepa::via 3 $x $y
    meepa::rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    return [list $x $y]
}
lassign [capacitor_port divider small 0.6] small_x small_y
lassign [capacitor_port divider common] common_x common_y
lassign [capacitor_port divider large 0.5] large_x large_y
lassign [capacitor_port compensation top] top_x top_y
lassign [capacitor_port compensation bottom] bottom_x bottom_y

# bottom bus lines
proc bus_line {y x1 x2} {
    meepa::wire metal2 $x1 $y $x2 $y
    meepa::via 2 $x1 $y
    meepa::via 2 $x2 $y
}
bus_line [dict get $bus vfb] $common_x [dict get $track vfb]
meepa::wire metal3 $common_x $common_y $common_x [dict get $bus vfb]
dict lappend reach vfb [dict get $bus vfb]

bus_line [dict get $bus vss] $large_x [dict get $track vss]
meepa::wire metal3 $large_x $large_y $large_x [dict get $bus vss]
dict lappend reach vss [dict get $bus vss]

bus_line [dict get $bus vo] $small_x [expr {max($bottom_x, [dict get $track vo])}]
meepa::wire metal3 $small_x $small_y $small_x [dict get $bus vo]
meepa::wire metal3 $bottom_x $bottom_y $bottom_x [dict get $bus vo]
meepa::via 2 $bottom_x [dict get $bus vo]
meepa::via 2 [dict get $track vo] [dict get $bus vo]
dict lappend reach vo [dict get $bus vo]

bus_line [dict get $bus pd] [dict get $track pd] $top_x
meepa::wire metal3 $top_x $top_y $top_x [dict get $bus pd]
dict lappend reach pd [dict get $bus pd]

# read-out drops
proc drop {instname port x y} {
    lassign [center [meepa::port_box $instname $port]] px py
    meepa::wire metal2 $px $py $x $py 0.2
    meepa::via 2 $x $py
    meepa::wire metal3 $x $py $x $y
    meepa::via 2 $x $y
}
# follower source to select source on Metal4, over a vss piece on Metal3 that keeps it off
# the follower's gate strap
lassign [center [meepa::port_box select s]] - select_source
lassign [center [meepa::port_box follower s]] source_x follower_source
foreach y [list $follower_source $select_source] {
    meepa::via_stack 2 4 $source_x $y
}
meepa::wire metal4 $source_x $follower_source $source_x $select_source
set source_shield_left [expr {$cells_x - 0.35}]
set source_shield_right [meepa::snap [expr {$source_x + 0.45}]]
meepa::rect metal3 $source_shield_left [expr {$follower_source + 0.45}] \
    $source_shield_right [expr {$select_source - 0.45}]
drop follower g [expr {$cells_x - 0.75}] [dict get $bus vo]
lassign [meepa::port_box follower d] - - follower_right
drop follower d [expr {$follower_right + 0.6}] [dict get $bus vss]
set column_drop [expr {$follower_right + 1.4}]
# select drain to col
lassign [center [meepa::port_box select d]] drain_x drain_y
meepa::wire metal2 $drain_x $drain_y $column_drop $drain_y 0.2
meepa::via 1 $column_drop $drain_y
meepa::wire metal1 $column_drop $drain_y $column_drop $column_rail

# col shield: col runs on Metal1 under a vss plate on Metal2, with a vss line beside it and a
# vss cover on Metal3 over the plate, so that the pd, vfb and vo tracks cross ground and not col.
# A scan's first select edge takes col about 1.2 V down from vdd, and unshielded the rail
# couples 4.2 fF into each pd.
set plate_top [expr {$column_rail + 0.6}]
meepa::rect metal2 0 [expr {$column_shield - 0.1}] $width $plate_top
meepa::rect metal1 0 [expr {$column_shield - 0.1}] $width [expr {$column_shield + 0.1}]
for {set x 0.6} {$x < $width} {set x [expr {$x + 5.0}]} {
    meepa::via 1 [meepa::snap $x] $column_shield
}
meepa::via 2 [dict get $track vss] $column_shield
dict lappend reach vss $column_shield
set cover_bottom [expr {$column_shield - 0.15}]
set cover_top [expr {$column_rail + 0.45}]
foreach {left right} [list [expr {$cells_x - 0.2}] [expr {[dict get $track vo] - 0.5}] \
        [expr {[dict get $track vo] + 0.5}] [expr {$width - 0.2}]] {
    meepa::rect metal3 $left $cover_bottom $right $cover_top
    set pieces [expr {max(1, int(($right - $left) / 5.0))}]
    for {set piece 0} {$piece <= $pieces} {incr piece} {
        set x [meepa::snap [expr {$left + 0.15 + ($right - $left - 0.3) * $piece / $pieces}]]
        meepa::via 2 $x $column_shield
    }
}

# vss cover over the follower and select straps, under the divider's Metal4 fingers
# (col to vo 0.051 fF with it, 0.060 fF without)
lassign [meepa::port_box select d] - - - select_top
set cover_left $source_shield_right
meepa::rect metal3 $cover_left $cover_bottom [expr {$column_drop - 0.5}] [meepa::snap $select_top]

# sel_n stub
lassign [center [meepa::port_box select g]] gate_x gate_y
meepa::wire metal2 $gate_x $gate_y [expr {$cells_x - 0.8}] $gate_y 0.2

# rails edge to edge
foreach {net y} $rail {
    meepa::rect [rail_layer $net] 0 [expr {$y - 0.3}] $width [expr {$y + 0.3}]
}
dict lappend reach vss [dict get $rail vss]
dict lappend reach vdd [dict get $rail vdd]
dict lappend reach vb_left [dict get $rail vb]
dict lappend reach vb_right [dict get $rail vb]
foreach {name net} {vss vss vdd vdd vb_left vb vb_right vb} {
    meepa::via 2 [dict get $track $name] [dict get $rail $net]
}

# tracks on Metal3
dict for {name points} $reach {
    set x [dict get $track $name]
    meepa::wire metal3 $x [tcl::mathfunc::min {*}$points] $x [tcl::mathfunc::max {*}$points]
}

# port labels
foreach {net y} $rail {
    meepa::label_port $net [rail_layer $net] 0.15 [expr {$y - 0.3}] 1.15 [expr {$y + 0.3}]
}
meepa::label_port pd metal2 20.0 [expr {[dict get $bus pd] - 0.15}] 21.0 [expr {[dict get $bus pd] + 0.15}]
meepa::label_port vo metal2 20.0 [expr {[dict get $bus vo] - 0.15}] 21.0 [expr {[dict get $bus vo] + 0.15}]
meepa::label_port sel_n metal2 [expr {$cells_x - 0.8}] [expr {$gate_y - 0.15}] [expr {$cells_x + 0.2}] [expr {$gate_y + 0.15}]

# fixed outline
load photoreceptor_pixel
property FIXED_BBOX "0 0 $width $height"
