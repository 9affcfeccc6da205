meepa::new_cell photoreceptor_column

# load, park select and follower
set supply_x 0.5
set load_x 1.9
meepa::place_cell photoreceptor_column column_load load $load_x 6.0
meepa::place_cell photoreceptor_column row_select park_select $load_x 12.0
meepa::place_cell photoreceptor_column row_follower park_follower $load_x 17.0
lassign [meepa::bbox load] - - load_right
set group_x [meepa::snap [expr {$load_right + 2.0}]]
meepa::place_cell photoreceptor_column photoreceptor_group group $group_x 0

proc center {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# group rails
set rail {}
foreach net {vss vb vdd col} {
    lassign [meepa::port_box group $net] - y1 - y2
    dict set rail $net [meepa::snap [expr {($y1 + $y2) / 2.0}]]
}

# drains to the col rail
lassign [center [meepa::port_box load d]] drain_x drain_y
lassign [center [meepa::port_box park_select d]] park_drain_x park_drain_y
set drop_x [expr {$group_x - 1.0}]
meepa::wire metal2 $drain_x $drain_y $drop_x $drain_y 0.2
meepa::via 2 $drop_x $drain_y
meepa::wire metal2 $park_drain_x $park_drain_y $drop_x $park_drain_y 0.2
meepa::via 2 $drop_x $park_drain_y
meepa::wire metal3 $drop_x $park_drain_y $drop_x [dict get $rail col]
meepa::via_stack 1 3 $drop_x [dict get $rail col]
meepa::wire metal1 $drop_x [dict get $rail col] [expr {$group_x + 0.5}] [dict get $rail col] 0.6

# park follower to park select
lassign [center [meepa::port_box park_follower s]] source_x follower_source_y
lassign [center [meepa::port_box park_select s]] - select_source_y
set link_x [expr {$load_x - 0.6}]
foreach y [list $follower_source_y $select_source_y] {
    meepa::wire metal2 $source_x $y $link_x $y 0.2
    meepa::via 2 $link_x $y
}
meepa::wire metal3 $link_x $select_source_y $link_x $follower_source_y

# park follower drain to vss
lassign [center [meepa::port_box park_follower d]] - park_vss_y
lassign [meepa::port_box park_follower d] - - park_right
set vss_x [expr {$park_right + 0.6}]
meepa::wire metal2 $park_right $park_vss_y $vss_x $park_vss_y 0.2
meepa::via 2 $vss_x $park_vss_y
meepa::wire metal3 $vss_x $park_vss_y $vss_x [dict get $rail vss]
meepa::via 2 $vss_x [dict get $rail vss]
meepa::wire metal2 $vss_x [dict get $rail vss] [expr {$group_x + 0.5}] [dict get $rail vss] 0.6

# load and ring to vdd
lassign [meepa::port_box load vdd] x1 y1 x2 y2
set ring_y [expr {($y1 + $y2) / 2.0}]
meepa::rect metal1 [expr {$supply_x - 0.15}] $y1 [expr {$x1 + 0.5}] $y2
meepa::via_stack 1 3 $supply_x $ring_y
lassign [center [meepa::port_box load s]] source_x source_y
meepa::wire metal2 $source_x $source_y $supply_x $source_y 0.2
meepa::via 2 $supply_x $source_y
# park rings
foreach instname {park_select park_follower} {
    lassign [meepa::port_box $instname vdd] x1 y1 x2 y2
    meepa::rect metal1 [expr {$supply_x - 0.15}] $y1 [expr {$x1 + 0.5}] $y2
    meepa::via_stack 1 3 $supply_x [expr {($y1 + $y2) / 2.0}]
}
meepa::wire metal3 $supply_x $ring_y $supply_x [dict get $rail vdd]
meepa::via 2 $supply_x [dict get $rail vdd]
meepa::wire metal2 $supply_x [dict get $rail vdd] [expr {$group_x + 0.5}] [dict get $rail vdd] 0.6

# port labels
set boxes {}
for {set pixel 0} {$pixel < $sizes::group_pixels} {incr pixel} {
    foreach net {pd vo sel_n} {
        dict set boxes $net$pixel [meepa::port_box group $net$pixel]
    }
}
dict for {name box} $boxes {
    meepa::label_port $name metal2 {*}$box
}
foreach {net y} $rail {
    set layer [expr {$net eq "col" ? "metal1" : "metal2"}]
    meepa::label_port $net $layer [expr {$group_x + 0.15}] [expr {$y - 0.3}] [expr {$group_x + 1.15}] [expr {$y + 0.3}]
}
lassign [center [meepa::port_box load g]] gate_x gate_y
meepa::wire metal2 $gate_x $gate_y [expr {$load_x - 0.7}] $gate_y 0.2
meepa::label_port col_bias metal2 [expr {$load_x - 0.7}] [expr {$gate_y - 0.15}] [expr {$load_x + 0.3}] [expr {$gate_y + 0.15}]
foreach {instname name} {park_follower col_park park_select park_n} {
    lassign [center [meepa::port_box $instname g]] gate_x gate_y
    meepa::wire metal2 $gate_x $gate_y [expr {$load_x - 0.7}] $gate_y 0.2
    meepa::label_port $name metal2 [expr {$load_x - 0.7}] [expr {$gate_y - 0.15}] [expr {$load_x + 0.3}] [expr {$gate_y + 0.15}]
}

# fixed outline
lassign [meepa::bbox group] - - group_right
load photoreceptor_pixel
lassign [property FIXED_BBOX] - - - pixel_height
load photoreceptor_column
property FIXED_BBOX "0 0 $group_right $pixel_height"
