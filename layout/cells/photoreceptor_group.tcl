meepa::new_cell photoreceptor_group

# pixels at their pitch
set pixels $sizes::group_pixels
meepa::place_cell photoreceptor_group photoreceptor_pixel pixel0 0 0
lassign [meepa::bbox pixel0] - - pitch
for {set pixel 1} {$pixel < $pixels} {incr pixel} {
    meepa::place_cell photoreceptor_group photoreceptor_pixel pixel$pixel [expr {$pixel * $pitch}] 0
}

# rail heights
set rail {}
foreach net {vss vb vdd col} {
    lassign [meepa::port_box pixel0 $net] - y1 - y2
    dict set rail $net [meepa::snap [expr {($y1 + $y2) / 2.0}]]
}
set bias_x [expr {$pixels * $pitch + 0.8}]
meepa::place_cell photoreceptor_group biascap_group bias $bias_x 0
lassign [meepa::bbox bias] bias_left bias_bottom bias_right bias_top

# vb and vdd rails
set rails_end [expr {$bias_right - 0.15}]
foreach net {vb vdd} {
    meepa::wire metal2 [expr {$pixels * $pitch - 0.5}] [dict get $rail $net] $rails_end [dict get $rail $net] 0.6
}

# the capacitor draws nothing below Metal4, so its Metal4 ports are taken up on Metal3 to the rails
proc bias_port {port net x} {
    global rail
    lassign [meepa::port_box bias $port] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    meepa::via 3 $x $y
    meepa::rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    meepa::wire metal3 $x $y $x [dict get $rail $net]
    meepa::via 2 $x [dict get $rail $net]
}
lassign [meepa::port_box bias top] x1 - x2
bias_port top vb [expr {($x1 + $x2) / 2.0}]
lassign [meepa::port_box bias bottom] x1 - x2
bias_port bottom vdd [expr {($x1 + $x2) / 2.0}]

# port labels
set boxes {}
for {set pixel 0} {$pixel < $pixels} {incr pixel} {
    foreach net {pd vo sel_n} {
        dict set boxes $net$pixel [meepa::port_box pixel$pixel $net]
    }
}
dict for {name box} $boxes {
    meepa::label_port $name metal2 {*}$box
}
# col on Metal1
foreach {net y} $rail {
    set layer [expr {$net eq "col" ? "metal1" : "metal2"}]
    meepa::label_port $net $layer 0.15 [expr {$y - 0.3}] 1.15 [expr {$y + 0.3}]
}
