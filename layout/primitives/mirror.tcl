namespace eval meepa {
    # device limits, w per finger because a contact strip needs 0.30 um of diffusion
    variable mos_wmin 0.30
    variable mos_wmax 50.0
    variable mos_lmin {pmos 0.40 nmos 0.45}
    variable mos_lmax 50.0
}

# units chained by shared strips
proc meepa::chain {l units} {
    meepa::rules gate_to_diffusion_end gate_to_gate_over_contact gate_to_contact_centre diffusion_spacing strip_width
    set strips {}
    set gates {}
    set islands {}
    set x 0.0
    set right ""
    set count [llength $units]
    for {set i 0} {$i < $count} {incr i} {
        set unit [lindex $units $i]
        set next [expr {$i + 1 < $count ? [lindex $units [expr {$i + 1}]] : {}}]
        if {$right ne "" && $right eq [dict get $unit s]} {
            set pair [list [dict get $unit s] [dict get $unit d]]
            set x [expr {$x + $gate_to_gate_over_contact}]
        } elseif {$right ne "" && $right eq [dict get $unit d]} {
            set pair [list [dict get $unit d] [dict get $unit s]]
            set x [expr {$x + $gate_to_gate_over_contact}]
        } else {
            # new island
            if {$right ne ""} {
                set x [expr {$x + $gate_to_diffusion_end}]
                lset islands end 1 $x
                lset strips end [dict replace [lindex $strips end] end right]
                set x [expr {$x + $diffusion_spacing}]
            }
            set pair [list [dict get $unit s] [dict get $unit d]]
            if {$next ne "" && [dict get $unit s] in [list [dict get $next s] [dict get $next d]]
                && [dict get $unit d] ni [list [dict get $next s] [dict get $next d]]} {
                set pair [list [dict get $unit d] [dict get $unit s]]
            }
            lappend islands [list $x {}]
            lappend strips [dict create net [lindex $pair 0] xc [expr {$x + $strip_width / 2.0}] \
                m1 [list $x [expr {$x + $strip_width}]] end left]
            set x [expr {$x + $gate_to_diffusion_end}]
        }
        set gate_left $x
        set gate_right [expr {$x + $l}]
        set left [expr {[llength $strips] - 1}]
        lappend gates [dict create net [dict get $unit g] x1 $gate_left x2 $gate_right dummy [dict get $unit dummy] \
            left $left right [expr {$left + 1}] d [dict get $unit d] s [dict get $unit s]]
        set centre [expr {$gate_right + $gate_to_contact_centre}]
        lappend strips [dict create net [lindex $pair 1] xc $centre \
            m1 [list [expr {$centre - $strip_width / 2.0}] [expr {$centre + $strip_width / 2.0}]] end shared]
        set right [lindex $pair 1]
        set x $gate_right
    }
    set x [expr {$x + $gate_to_diffusion_end}]
    lset islands end 1 $x
    lset strips end [dict replace [lindex $strips end] end right]
    return [dict create strips $strips gates $gates islands $islands length $x]
}

# rows are listed bottom first, and order puts the bus nearest the gate bus first
proc meepa::array {name spec} {
    set w [dict get $spec w]
    set rows {}
    foreach units [dict get $spec rows] {
        set row [meepa::array_row $w [dict get $spec l] [dict get $spec order] $units]
        set row [meepa::tie_gates $row]
        dict set row extents [meepa::row_extents $row $w]
        lappend rows $row
    }
    lassign [meepa::place_rows $rows $w] rows longest
    if {[dict get $spec type] eq "p"} {
        set layers {diffusion hvpdiff gate hvpfet contact hvpdc}
    } else {
        set layers {diffusion hvndiff gate hvnfet contact hvndc}
    }
    set plan [dict create name $name spec $spec w $w rows $rows longest $longest layers $layers]
    dict set plan trunks [meepa::array_trunks $rows $longest [dict get $spec ring net] [dict get $spec exits]]
    dict set plan ring [meepa::array_ring $plan]

    set shapes [dict get $plan ring shapes]
    set ports {}
    set spans {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        lassign [meepa::draw_strips $plan $r] strip_shapes points
        lassign [meepa::draw_gates $plan $r $points] gate_shapes points
        lassign [meepa::draw_buses $plan $r $points $ports $spans] bus_shapes ports spans
        lappend shapes {*}$strip_shapes {*}$gate_shapes {*}$bus_shapes
    }
    return [meepa::paint_array $plan $shapes $ports $spans]
}

# row chain and buses
proc meepa::array_row {w l order units} {
    meepa::rules bus_below_diffusion_top metal2_width metal2_pitch gate_via_bottom gate_via_top
    set chain [meepa::chain $l $units]
    # gate bus and strip buses
    set gate_nets {}
    foreach gate [dict get $chain gates] {
        if {![dict get $gate dummy] && [dict get $gate net] ni $gate_nets} {lappend gate_nets [dict get $gate net]}
    }
    set strip_nets {}
    foreach strip [dict get $chain strips] {
        if {[dict get $strip net] ni $strip_nets} {lappend strip_nets [dict get $strip net]}
    }
    set gate_bus [expr {[llength $gate_nets] == 1 ? [lindex $gate_nets 0] : ""}]
    set bus_nets {}
    foreach net $order {
        if {$net in $strip_nets && $net ne $gate_bus} {lappend bus_nets $net}
    }
    foreach net $strip_nets {
        if {$net ni $bus_nets && $net ne $gate_bus} {lappend bus_nets $net}
    }

    set buses {}
    set k 0
    foreach net $bus_nets {
        set top [expr {$w - $bus_below_diffusion_top - $metal2_pitch * $k}]
        dict set buses $net [list [expr {$top - $metal2_width}] $top]
        incr k
    }
    if {$gate_bus ne ""} {
        dict set buses $gate_bus [list [expr {$w + $gate_via_bottom}] [expr {$w + $gate_via_top}]]
    }
    return [dict create chain $chain gate_bus $gate_bus buses $buses bus_nets $bus_nets]
}

# gate ties to strips
proc meepa::tie_gates {row} {
    set strips [dict get $row chain strips]
    set gates [dict get $row chain gates]
    # the gates beside each strip
    set beside {}
    foreach gate $gates {
        dict lappend beside [dict get $gate left] [dict get $gate net]
        dict lappend beside [dict get $gate right] [dict get $gate net]
    }
    set ties {}
    set i 0
    foreach gate $gates {
        # best strip for the tie
        set choice ""
        set best -1
        foreach side {left right} {
            set k [dict get $gate $side]
            set strip [lindex $strips $k]
            if {[dict get $strip net] ne [dict get $gate net]} continue
            set score [expr {[dict get $strip end] ne "shared" ? 2 : 0}]
            if {[llength [lsearch -all -exact -not [dict get $beside $k] [dict get $gate net]]] == 0} {incr score}
            if {$score > $best} {
                set best $score
                set choice $k
            }
        }
        dict set ties $i $choice
        incr i
    }
    set reach {}
    dict for {i k} $ties {
        if {$k ne ""} {dict set reach $k 1}
    }
    return [dict merge $row [dict create ties $ties reach $reach]]
}

# row extents by layer
proc meepa::row_extents {row w} {
    meepa::rules diffusion_past_contact via1_metal1_enclosure strip_min_height gate_poly_past_diffusion \
        gate_poly_top gate_pad_top gate_via_top
    set metal1_low $diffusion_past_contact
    set metal2_low 1e9
    dict for {net span} [dict get $row buses] {
        set metal1_low [expr {min($metal1_low, [lindex $span 0] - $via1_metal1_enclosure)}]
        set metal2_low [expr {min($metal2_low, [lindex $span 0])}]
    }
    set metal1_low [expr {min($metal1_low, $w - $diffusion_past_contact - $strip_min_height)}]
    if {$metal2_low > 1e8} {set metal2_low 0}
    return [dict create poly [list [expr {-$gate_poly_past_diffusion}] $gate_poly_top] \
        m1 [list $metal1_low [expr {$w + $gate_pad_top}]] m2 [list $metal2_low [expr {$w + $gate_via_top}]]]
}

# stack and centre rows
proc meepa::place_rows {rows w} {
    meepa::rules gate_poly_top poly_spacing metal1_spacing metal2_spacing
    set poly_top [expr {$w + $gate_poly_top}]
    set longest 0
    foreach row $rows {set longest [expr {max($longest, [dict get $row chain length])}]}
    set placed {}
    set y 0.0
    set below {}
    foreach row $rows {
        set here [dict get $row extents]
        if {$below ne ""} {
            set pitch [expr {max($poly_top + $poly_spacing - [lindex [dict get $here poly] 0],
                                 [lindex [dict get $below m1] 1] + $metal1_spacing - [lindex [dict get $here m1] 0],
                                 [lindex [dict get $below m2] 1] + $metal2_spacing - [lindex [dict get $here m2] 0])}]
            set y [expr {$y + $pitch}]
        }
        dict set row y [meepa::snap $y]
        dict set row x [meepa::snap [expr {($longest - [dict get $row chain length]) / 2.0}]]
        lappend placed $row
        set below $here
    }
    return [list $placed $longest]
}

# trunks of multi-row nets
proc meepa::array_trunks {rows longest ring_net exits} {
    meepa::rules trunk_width trunk_spacing trunk_pitch
    set bus_rows {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        foreach net [dict keys [dict get [lindex $rows $r] buses]] {
            dict lappend bus_rows $net $r
        }
    }
    set sides {left {} right {}}
    dict for {net list} $bus_rows {
        if {$net ne $ring_net && [llength $list] > 1} {
            set side [expr {[dict exists $exits $net] ? [dict get $exits $net] : "right"}]
            dict lappend sides $side $net
        }
    }

    set positions {}
    set i 0
    foreach net [dict get $sides left] {
        dict set positions $net [expr {-$trunk_spacing - $trunk_width / 2.0 - $trunk_pitch * $i}]
        incr i
    }
    set i 0
    foreach net [dict get $sides right] {
        dict set positions $net [expr {$longest + $trunk_spacing + $trunk_width / 2.0 + $trunk_pitch * $i}]
        incr i
    }
    return [dict create rows $bus_rows left [dict get $sides left] right [dict get $sides right] x $positions]
}

# inner ring box: 0.5 um from the devices for thick-oxide taps (pSD.i1/j1 and implant
# spacing) and 0.6 um for thin-oxide ones, so that ThickGateOx ends between
proc meepa::array_ring {plan} {
    meepa::rules device_to_ring trunk_width trunk_spacing gate_poly_past_diffusion gate_poly_top \
        poly_to_ring metal1_to_ring metal2_to_ring
    set spec [dict get $plan spec]
    set w [dict get $plan w]
    set longest [dict get $plan longest]
    set rows [dict get $plan rows]
    set trunks [dict get $plan trunks]
    set ring [meepa::ring_parameters [dict merge {x1 0 y1 0 x2 1 y2 1} [dict get $spec ring]]]
    set clear [dict get $device_to_ring [expr {[dict get $ring hv] ? 1 : 0}]]

    set inner_left [expr {-$clear}]
    set inner_right [expr {$longest + $clear}]
    foreach net [dict get $trunks left] {
        set inner_left [expr {min($inner_left, [dict get $trunks x $net] - $trunk_width / 2.0 - $trunk_spacing)}]
    }
    foreach net [dict get $trunks right] {
        set inner_right [expr {max($inner_right, [dict get $trunks x $net] + $trunk_width / 2.0 + $trunk_spacing)}]
    }
    set first [dict get [lindex $rows 0] extents]
    set last [dict get [lindex $rows end] extents]
    set poly_top [expr {$w + $gate_poly_top}]
    set inner_bottom [expr {min(-$clear, -$gate_poly_past_diffusion - $poly_to_ring,
                                [lindex [dict get $first m1] 0] - $metal1_to_ring,
                                [lindex [dict get $first m2] 0] - $metal2_to_ring)}]
    set inner_top [expr {[dict get [lindex $rows end] y] + max($w + $clear, $poly_top + $poly_to_ring,
                                                              [lindex [dict get $last m1] 1] + $metal1_to_ring,
                                                              [lindex [dict get $last m2] 1] + $metal2_to_ring)}]

    set ring [dict merge $ring [dict create x1 [meepa::snap $inner_left] y1 [meepa::snap $inner_bottom] \
        x2 [meepa::snap $inner_right] y2 [meepa::snap $inner_top]]]
    lassign [meepa::ring_shapes $ring] shapes geometry
    set width [dict get $geometry width]
    # the centre lines come from the unsnapped inner box
    dict set geometry centre_left [expr {$inner_left - $width / 2.0}]
    dict set geometry centre_right [expr {$inner_right + $width / 2.0}]
    dict set geometry shapes $shapes
    return $geometry
}

# islands and contact strips
proc meepa::draw_strips {plan r} {
    meepa::rules contact_size diffusion_past_contact via1_size via1_metal1_enclosure strip_min_height gate_pad_top
    set w [dict get $plan w]
    set row [lindex [dict get $plan rows] $r]
    set x0 [dict get $row x]
    set y0 [dict get $row y]
    set buses [dict get $row buses]
    set gate_bus [dict get $row gate_bus]
    set reach [dict get $row reach]
    set contact_half [expr {$contact_size / 2.0}]
    set via_half [expr {$via1_size / 2.0}]
    set shapes {}
    foreach island [dict get $row chain islands] {
        lassign $island start end
        lappend shapes [list [dict get $plan layers diffusion] [expr {$x0 + $start}] $y0 \
            [expr {$x0 + $end}] [expr {$y0 + $w}]]
    }

    set points {}
    set i 0
    foreach strip [dict get $row chain strips] {
        set net [dict get $strip net]
        set centre [expr {$x0 + [dict get $strip xc]}]
        lassign [dict get $strip m1] metal_left metal_right
        lappend shapes [list [dict get $plan layers contact] \
            [expr {$centre - $contact_half}] [expr {$y0 + $diffusion_past_contact}] \
            [expr {$centre + $contact_half}] [expr {$y0 + $w - $diffusion_past_contact}]]
        set low $diffusion_past_contact
        set high [expr {$w - $diffusion_past_contact}]
        if {[dict exists $buses $net] && $net ne $gate_bus} {
            lassign [dict get $buses $net] bottom top
            set low [expr {min($low, $bottom - $via1_metal1_enclosure)}]
            set high [expr {max($high, $top + $via1_metal1_enclosure)}]
            lappend shapes [list via1 [expr {$centre - $via_half}] [expr {$y0 + $bottom}] \
                [expr {$centre + $via_half}] [expr {$y0 + $top}]]
            dict lappend points $net $centre
        }
        set low [expr {min($low, $w - $diffusion_past_contact - $strip_min_height)}]
        if {[dict exists $reach $i]} {set high [expr {$w + $gate_pad_top}]}
        lappend shapes [list metal1 [expr {$x0 + $metal_left}] [expr {$y0 + $low}] \
            [expr {$x0 + $metal_right}] [expr {$y0 + $high}]]
        incr i
    }
    return [list $shapes $points]
}

# gates, contacts and pads
proc meepa::draw_gates {plan r points} {
    meepa::rules gate_poly_past_diffusion gate_poly_top poly_to_diffusion poly_past_contact contact_size \
        poly_contact_to_diffusion poly_contact_top gate_pad_bottom gate_pad_top gate_via_bottom gate_via_top via1_size
    set w [dict get $plan w]
    set row [lindex [dict get $plan rows] $r]
    set x0 [dict get $row x]
    set y0 [dict get $row y]
    set gates [dict get $row chain gates]
    set gate_bus [dict get $row gate_bus]
    set poly_top [expr {$w + $gate_poly_top}]
    set via_half [expr {$via1_size / 2.0}]
    set shapes {}
    set count [llength $gates]
    for {set i 0} {$i < $count} {incr i} {
        set gate [lindex $gates $i]
        set gate_left [expr {$x0 + [dict get $gate x1]}]
        set gate_right [expr {$x0 + [dict get $gate x2]}]
        lappend shapes [list [dict get $plan layers gate] $gate_left $y0 $gate_right [expr {$y0 + $w}]]
        lappend shapes [list poly $gate_left [expr {$y0 - $gate_poly_past_diffusion}] $gate_right $y0]
        lappend shapes [list poly $gate_left [expr {$y0 + $w}] $gate_right [expr {$y0 + $poly_top}]]
        # join gates of one net
        set next [lindex $gates [expr {$i + 1}]]
        set joined [expr {$i + 1 < $count && ![dict get $gate dummy] && ![dict get $next dummy]
                          && [dict get $next net] eq [dict get $gate net]}]
        if {$joined} {
            set next_left [expr {$x0 + [dict get $next x1]}]
            lappend shapes [list poly $gate_right [expr {$y0 + $w + $poly_to_diffusion}] \
                $next_left [expr {$y0 + $poly_top}]]
        }
        lassign [meepa::gate_pad $row $i] pad_left pad_right

        # poly contact
        set contact_left [expr {max($gate_left, $pad_left) + $poly_past_contact}]
        set contact_right [expr {min($gate_right, $pad_right) - $poly_past_contact}]
        if {$contact_right - $contact_left < $contact_size - 1e-9} {
            set length [format %g [expr {[dict get $gate x2] - [dict get $gate x1]}]]
            error "meepa: [dict get $plan name]: a gate $length um long leaves no room for its poly contact\
                beside its neighbours"
        }
        lappend shapes [list pc $contact_left [expr {$y0 + $w + $poly_contact_to_diffusion}] \
            $contact_right [expr {$y0 + $w + $poly_contact_top}]]
        lappend shapes [list metal1 $pad_left [expr {$y0 + $w + $gate_pad_bottom}] \
            $pad_right [expr {$y0 + $w + $gate_pad_top}]]
        if {$joined} {
            lappend shapes [list metal1 $gate_right [expr {$y0 + $w + $gate_pad_bottom}] \
                $next_left [expr {$y0 + $w + $gate_pad_top}]]
        }
        if {![dict get $gate dummy] && [dict get $gate net] eq $gate_bus} {
            set middle [expr {(max($gate_left, $pad_left) + min($gate_right, $pad_right)) / 2.0}]
            lappend shapes [list via1 [expr {$middle - $via_half}] [expr {$y0 + $w + $gate_via_bottom}] \
                [expr {$middle + $via_half}] [expr {$y0 + $w + $gate_via_top}]]
            dict lappend points $gate_bus $middle
        }
    }
    return [list $shapes $points]
}

# gate pad extent
proc meepa::gate_pad {row i} {
    meepa::rules pad_inset_beside_strip pad_min_length
    set x0 [dict get $row x]
    set strips [dict get $row chain strips]
    set gate [lindex [dict get $row chain gates] $i]
    set reach [dict get $row reach]
    set tie [dict get $row ties $i]
    set gate_left [expr {$x0 + [dict get $gate x1]}]
    set gate_right [expr {$x0 + [dict get $gate x2]}]
    set pad_left $gate_left
    set pad_right $gate_right
    foreach side {left right} {
        set k [dict get $gate $side]
        if {$k eq $tie || ([dict exists $reach $k] && [dict get [lindex $strips $k] net] eq [dict get $gate net])} {
            lassign [dict get [lindex $strips $k] m1] metal_left metal_right
            set pad_left [expr {min($pad_left, $x0 + $metal_left)}]
            set pad_right [expr {max($pad_right, $x0 + $metal_right)}]
        }
    }
    set free {left 1 right 1}
    foreach side {left right} {
        set k [dict get $gate $side]
        if {[dict exists $reach $k] && [dict get [lindex $strips $k] net] ne [dict get $gate net]} {
            if {$side eq "left"} {
                set pad_left [expr {max($pad_left, $gate_left + $pad_inset_beside_strip)}]
            } else {
                set pad_right [expr {min($pad_right, $gate_right - $pad_inset_beside_strip)}]
            }
            dict set free $side 0
        }
    }

    # a pad under 0.09 um2 (M1.d) grows over the strips beside it that stay low, which
    # leaves every pad of a gate 0.43 um long or more as it was
    set short [expr {$pad_min_length - ($pad_right - $pad_left)}]
    set sides [expr {[dict get $free left] + [dict get $free right]}]
    if {$short > 1e-9 && $sides > 0} {
        set grow [meepa::snap_up [expr {$short / $sides}]]
        if {[dict get $free left]} {set pad_left [expr {$pad_left - $grow}]}
        if {[dict get $free right]} {set pad_right [expr {$pad_right + $grow}]}
    }
    return [list $pad_left $pad_right]
}

# row buses
proc meepa::draw_buses {plan r points ports spans} {
    meepa::rules via1_size bus_past_via port_length
    set rows [dict get $plan rows]
    set row [lindex $rows $r]
    set x0 [dict get $row x]
    set y0 [dict get $row y]
    set ring_net [dict get $plan spec ring net]
    set exits [dict get $plan spec exits]
    set trunks [dict get $plan trunks]
    set ring_left [dict get $plan ring centre_left]
    set ring_right [dict get $plan ring centre_right]
    lassign [dict get $plan ring bbox] box_left box_bottom box_right
    set middle [expr {[llength $rows] / 2}]
    set via_half [expr {$via1_size / 2.0}]
    set shapes {}
    dict for {net span} [dict get $row buses] {
        if {![dict exists $points $net]} continue
        set bottom [expr {$y0 + [lindex $span 0]}]
        set top [expr {$y0 + [lindex $span 1]}]
        set vias [dict get $points $net]
        set start [expr {min([tcl::mathfunc::min {*}$vias] - $bus_past_via, $x0)}]
        set end [expr {max([tcl::mathfunc::max {*}$vias] + $bus_past_via, $x0 + [dict get $row chain length])}]
        if {$net eq $ring_net} {
            set start [expr {$ring_left - $bus_past_via}]
            set end [expr {$ring_right + $bus_past_via}]
            foreach x [list $ring_left $ring_right] {
                lappend shapes [list via1 [expr {$x - $via_half}] $bottom [expr {$x + $via_half}] $top]
            }
        }
        if {[dict exists $trunks x $net]} {
            set x [dict get $trunks x $net]
            set start [expr {min($start, $x - $bus_past_via)}]
            set end [expr {max($end, $x + $bus_past_via)}]
            lappend shapes [list via1 [expr {$x - $via_half}] $bottom [expr {$x + $via_half}] $top]
            dict lappend spans $net $bottom $top
        }
        # port exit nearest the middle
        if {[dict exists $exits $net] && $net ne $ring_net && ![dict exists $ports $net]} {
            set nearest [lindex [lsort -command [list meepa::nearest $middle] [dict get $trunks rows $net]] 0]
            if {$nearest == $r} {
                if {[dict get $exits $net] eq "left"} {
                    set start $box_left
                    dict set ports $net [list metal2 $box_left $bottom [expr {$box_left + $port_length}] $top]
                } else {
                    set end $box_right
                    dict set ports $net [list metal2 [expr {$box_right - $port_length}] $bottom $box_right $top]
                }
            }
        }
        lappend shapes [list metal2 $start $bottom $end $top]
    }
    return [list $shapes $ports $spans]
}

# trunks, ports and paint
proc meepa::paint_array {plan shapes ports spans} {
    meepa::rules trunk_width via1_metal_endcap
    set name [dict get $plan name]
    set spec [dict get $plan spec]
    set ring [dict get $plan ring]
    dict for {net span} $spans {
        set x [dict get $plan trunks x $net]
        set low [tcl::mathfunc::min {*}$span]
        set high [tcl::mathfunc::max {*}$span]
        lappend shapes [list metal1 [expr {$x - $trunk_width / 2.0}] [expr {$low - $via1_metal_endcap}] \
            [expr {$x + $trunk_width / 2.0}] [expr {$high + $via1_metal_endcap}]]
    }
    # ring port on bottom side
    set ring_net [dict get $spec ring net]
    if {$ring_net in [dict get $spec ports]} {
        set width [dict get $ring width]
        lassign [dict get $ring sides bottom] x1 y1 x2 y2
        dict set ports $ring_net [list metal1 [expr {$x1 + $width}] $y1 [expr {$x2 - $width}] $y2]
    }
    foreach net [dict get $spec ports] {
        if {![dict exists $ports $net]} {
            error "meepa: $name has no place for its port $net"
        }
    }

    lassign [dict get $ring bbox] box_left box_bottom box_right box_top
    set dx [expr {-$box_left}]
    set dy [expr {-$box_bottom}]
    meepa::fresh_cell $name
    meepa::paint_shapes $shapes $dx $dy
    set moved {}
    foreach net [dict get $spec ports] {
        lassign [dict get $ports $net] layer x1 y1 x2 y2
        set box [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        meepa::label_port $net $layer {*}$box
        dict set moved $net [list $layer {*}[lmap value $box {meepa::snap $value}]]
    }
    set well {}
    if {[llength [dict get $ring well]] == 4} {
        lassign [dict get $ring well] x1 y1 x2 y2
        set box [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        set well [lmap value $box {meepa::snap $value}]
    }
    set size [list [meepa::snap [expr {$box_right - $box_left}]] [meepa::snap [expr {$box_top - $box_bottom}]]]
    return [dict create cell $name bbox [list 0 0 {*}$size] ports $moved \
        rows [llength [dict get $plan rows]] well $well]
}

proc meepa::nearest {middle a b} {
    set da [expr {abs($a - $middle)}]
    set db [expr {abs($b - $middle)}]
    if {$da != $db} {return [expr {$da < $db ? -1 : 1}]}
    return [expr {$a < $b ? -1 : 1}]
}

proc meepa::check_mos {procname p} {
    set kind [dict get $p kind]
    if {$kind ni {pmos nmos}} {
        error "meepa: $procname kind must be pmos or nmos, got '$kind'"
    }
    meepa::require_number w [dict get $p w] $meepa::mos_wmin $meepa::mos_wmax
    meepa::require_number l [dict get $p l] [dict get $meepa::mos_lmin $kind] $meepa::mos_lmax
}

proc meepa::unit {g d s {dummy 0}} {
    return [dict create g $g d $d s $s dummy $dummy]
}

proc meepa::dummies {net count} {
    set units {}
    for {set i 0} {$i < $count} {incr i} {lappend units [meepa::unit $net $net $net 1]}
    return $units
}

# rough row width in um, with 3.18 um for the ring and its clearances
proc meepa::mirror_row_length {l n dummies} {
    meepa::rules gate_to_gate_over_contact strip_width
    return [expr {($n + 2 * $dummies) * ($l + $gate_to_gate_over_contact) + $strip_width + 3.18}]
}

proc meepa::mirror {name given} {
    set p [meepa::parameters mirror $given {dummies 1 rows auto kind pmos} {w l ratio}]
    meepa::check_mos mirror $p
    set ratio [meepa::require_integer ratio [dict get $p ratio] 1 256]
    set dummies [meepa::require_integer dummies [dict get $p dummies] 0 8]
    set total [expr {$ratio + 1}]
    set l [dict get $p l]
    set rows [dict get $p rows]
    if {$rows eq "auto"} {
        # the fewest rows under 40 um wide, odd so that the input sits in the middle one
        set rows 1
        while {$rows < $total && [meepa::mirror_row_length $l [expr {($total + $rows - 1) / $rows}] $dummies] > 40.0} {
            incr rows [expr {$rows + 2 <= $total ? 2 : 1}]
        }
    }
    meepa::require_integer rows $rows 1 $total
    set supply [expr {[dict get $p kind] eq "pmos" ? "vdd" : "vss"}]
    set ring [expr {[dict get $p kind] eq "pmos" ? "ntap" : "ptap"}]

    # outputs shared over rows
    set middle [expr {$rows / 2}]
    set counts {}
    for {set r 0} {$r < $rows} {incr r} {lappend counts 0}
    for {set i 0} {$i < $total} {incr i} {
        set r [expr {$i % $rows}]
        lset counts $r [expr {[lindex $counts $r] + 1}]
    }
    set layout {}
    for {set r 0} {$r < $rows} {incr r} {
        set n [lindex $counts $r]
        set units [meepa::dummies $supply $dummies]
        if {$r == $middle} {
            set outs [expr {$n - 1}]
            # an even number of outputs before the input, so that its source shares a strip
            set before [expr {($outs / 2) - (($outs / 2) % 2)}]
            for {set i 0} {$i < $before} {incr i} {lappend units [meepa::unit in out $supply]}
            lappend units [meepa::unit in in $supply]
            for {set i $before} {$i < $outs} {incr i} {lappend units [meepa::unit in out $supply]}
        } else {
            for {set i 0} {$i < $n} {incr i} {lappend units [meepa::unit in out $supply]}
        }
        lappend units {*}[meepa::dummies $supply $dummies]
        lappend layout $units
    }
    set spec [dict create type [string index [dict get $p kind] 0] w [dict get $p w] l $l rows $layout \
        ring [dict create kind $ring net $supply] exits {in left out right} order [list out $supply] \
        ports [list in out $supply]]
    return [meepa::array $name $spec]
}

proc meepa::row {name given} {
    set p [meepa::parameters row $given {count 1 dummies 1 fingers 1} {kind w l}]
    meepa::check_mos row $p
    set count [meepa::require_integer count [dict get $p count] 1 64]
    set dummies [meepa::require_integer dummies [dict get $p dummies] 0 8]
    set fingers [meepa::require_integer fingers [dict get $p fingers] 1 16]
    set w [expr {double([dict get $p w]) / $fingers}]
    if {$w < $meepa::mos_wmin} {
        error "meepa: parameter w over $fingers fingers is $w um a finger, below its minimum $meepa::mos_wmin"
    }
    set bulk [expr {[dict get $p kind] eq "pmos" ? "vdd" : "vss"}]
    set ring [expr {[dict get $p kind] eq "pmos" ? "ntap" : "ptap"}]
    set units [meepa::dummies $bulk $dummies]
    for {set i 0} {$i < $count * $fingers} {incr i} {lappend units [meepa::unit g d s]}
    lappend units {*}[meepa::dummies $bulk $dummies]
    set spec [dict create type [string index [dict get $p kind] 0] w $w l [dict get $p l] rows [list $units] \
        ring [dict create kind $ring net $bulk] exits {g left s left d right} order [list d s $bulk] \
        ports [list d g s $bulk]]
    return [meepa::array $name $spec]
}
