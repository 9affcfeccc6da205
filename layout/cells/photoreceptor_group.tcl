meepa::new_cell photoreceptor_group

# eight pixels side by side at their pitch, the shared bias capacitor at the right end
set pitch 47.8
set pixels $sizes::group_pixels
set rail {vss 46.5 vb 47.7 vdd 48.9}
set bus {vo 2.2 pd 3.0}

for {set pixel 0} {$pixel < $pixels} {incr pixel} {
    meepa::place_cell photoreceptor_group photoreceptor_pixel pixel$pixel [expr {$pixel * $pitch}] 0
}
set bias_x [expr {$pixels * $pitch + 0.8}]
meepa::place_cell photoreceptor_group biascap_group bias $bias_x 0
lassign [meepa::bbox bias] bias_left bias_bottom bias_right bias_top

# the pixel's rails stop 0.15 short of its edges: join them over each seam, and run
# vb and vdd on to the bias capacitor
foreach {net y} $rail {
    for {set pixel 1} {$pixel < $pixels} {incr pixel} {
        set seam [expr {$pixel * $pitch}]
        meepa::wire metal2 [expr {$seam - 0.5}] $y [expr {$seam + 0.5}] $y 0.6
    }
}
set rails_end [expr {$bias_right - 0.15}]
foreach net {vb vdd} {
    meepa::wire metal2 [expr {$pixels * $pitch - 0.5}] [dict get $rail $net] $rails_end [dict get $rail $net] 0.6
}

# the capacitor's Metal4 ports at its bottom edge, taken up on Metal3 to their rails
# (the capacitor draws nothing below Metal4); vb is on the top plate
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

# ports: each pixel's pd and vo on its bottom bus lines, the shared nets on the rails
for {set pixel 0} {$pixel < $pixels} {incr pixel} {
    set x [expr {$pixel * $pitch + 20.0}]
    foreach net {pd vo} {
        set y [dict get $bus $net]
        meepa::label_port $net$pixel metal2 $x [expr {$y - 0.15}] [expr {$x + 1.0}] [expr {$y + 0.15}]
    }
}
foreach {net y} $rail {
    meepa::label_port $net metal2 0.15 [expr {$y - 0.3}] 1.15 [expr {$y + 0.3}]
}
