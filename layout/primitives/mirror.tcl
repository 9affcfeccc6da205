namespace eval meepa {
    # device limits, w per finger because a contact strip needs 0.30 um of diffusion
    variable mos_wmin 0.30
    variable mos_wmax 50.0
    variable mos_lmin {pmos 0.40 nmos 0.45}
    variable mos_lmax 50.0
}

# neighbouring units share a strip where their facing terminals are one net
proc meepa::chain {l units} {
    set end 0.34      ;# gate edge to the diffusion's end: 0.11 + 0.16 contact + 0.07
    set shared 0.38   ;# gate to gate over a shared strip: 0.11 + 0.16 + 0.11
    set gap 0.30      ;# diffusion break (Act.b is 0.21)
    set strips {}
    set gates {}
    set islands {}
    set x 0.0
    set right ""
    set count [llength $units]
    for {set i 0} {$i < $count} {incr i} {
        set u [lindex $units $i]
        set next [expr {$i + 1 < $count ? [lindex $units [expr {$i + 1}]] : {}}]
        if {$right ne "" && $right eq [dict get $u s]} {
            set pair [list [dict get $u s] [dict get $u d]]
            set x [expr {$x + $shared}]
        } elseif {$right ne "" && $right eq [dict get $u d]} {
            set pair [list [dict get $u d] [dict get $u s]]
            set x [expr {$x + $shared}]
        } else {
            # a new island: close the last one, and face the next unit if it can share
            if {$right ne ""} {
                set x [expr {$x + $end}]
                lset islands end 1 $x
                lset strips end [dict replace [lindex $strips end] end right]
                set x [expr {$x + $gap}]
            }
            set pair [list [dict get $u s] [dict get $u d]]
            if {$next ne "" && [dict get $u s] in [list [dict get $next s] [dict get $next d]]
                && [dict get $u d] ni [list [dict get $next s] [dict get $next d]]} {
                set pair [list [dict get $u d] [dict get $u s]]
            }
            lappend islands [list $x {}]
            lappend strips [dict create net [lindex $pair 0] xc [expr {$x + 0.15}] \
                m1 [list $x [expr {$x + 0.30}]] end left]
            set x [expr {$x + $end}]
        }
        set gx1 $x
        set gx2 [expr {$x + $l}]
        set left [expr {[llength $strips] - 1}]
        lappend gates [dict create net [dict get $u g] x1 $gx1 x2 $gx2 dummy [dict get $u dummy] \
            left $left right [expr {$left + 1}] d [dict get $u d] s [dict get $u s]]
        set xc [expr {$gx2 + 0.19}]
        lappend strips [dict create net [lindex $pair 1] xc $xc m1 [list [expr {$xc - 0.15}] [expr {$xc + 0.15}]] end shared]
        set right [lindex $pair 1]
        set x $gx2
    }
    set x [expr {$x + $end}]
    lset islands end 1 $x
    lset strips end [dict replace [lindex $strips end] end right]
    return [dict create strips $strips gates $gates islands $islands length $x]
}

# rows are listed bottom first, and order puts the bus nearest the gate bus first
proc meepa::array {name spec} {
    set type [dict get $spec type]
    set w [dict get $spec w]
    set l [dict get $spec l]
    set ringnet [dict get $spec ring net]
    set exits [dict get $spec exits]
    set order [dict get $spec order]
    if {$type eq "p"} {
        lassign {hvpdiff hvpfet hvpdc} difftype gatetype conttype
    } else {
        lassign {hvndiff hvnfet hvndc} difftype gatetype conttype
    }
    set shapes {}

    # lay out each row's chain and its buses (y relative to the row's diffusion)
    set rows {}
    foreach units [dict get $spec rows] {
        set chain [meepa::chain $l $units]
        set strips [dict get $chain strips]
        set gates [dict get $chain gates]
        # the gate bus carries the one net of the row's working gates, unless a strip has it too
        set gatenets {}
        foreach g $gates {
            if {![dict get $g dummy] && [dict get $g net] ni $gatenets} {lappend gatenets [dict get $g net]}
        }
        set stripnets {}
        foreach s $strips {
            if {[dict get $s net] ni $stripnets} {lappend stripnets [dict get $s net]}
        }
        set gatebus [expr {[llength $gatenets] == 1 ? [lindex $gatenets 0] : ""}]
        set busnets {}
        foreach net $order {
            if {$net in $stripnets && $net ne $gatebus} {lappend busnets $net}
        }
        foreach net $stripnets {
            if {$net ni $busnets && $net ne $gatebus} {lappend busnets $net}
        }
        set buses {}
        set k 0
        foreach net $busnets {
            set top [expr {$w - 0.08 - 0.41 * $k}]
            dict set buses $net [list [expr {$top - 0.2}] $top]
            incr k
        }
        if {$gatebus ne ""} {
            dict set buses $gatebus [list [expr {$w + 0.13}] [expr {$w + 0.33}]]
        }
        lappend rows [dict create chain $chain gatebus $gatebus buses $buses busnets $busnets]
    }

    # tie each gate whose net is that of a strip beside it; strips so tied reach the pads
    set nrows [llength $rows]
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $rows $r]
        set strips [dict get $row chain strips]
        set gates [dict get $row chain gates]
        # the gates beside each strip
        set beside {}
        foreach g $gates {
            dict lappend beside [dict get $g left] [dict get $g net]
            dict lappend beside [dict get $g right] [dict get $g net]
        }
        set ties {}
        set i 0
        foreach g $gates {
            # a strip of the gate's net, best one with no gate of another net beyond it
            set choice ""
            set best -1
            foreach side {left right} {
                set k [dict get $g $side]
                set strip [lindex $strips $k]
                if {[dict get $strip net] ne [dict get $g net]} continue
                set score [expr {[dict get $strip end] ne "shared" ? 2 : 0}]
                if {[llength [lsearch -all -exact -not [dict get $beside $k] [dict get $g net]]] == 0} {incr score}
                if {$score > $best} {
                    set best $score
                    set choice $k
                }
            }
            dict set ties $i $choice
            incr i
        }
        dict set row ties $ties
        lset rows $r $row
    }

    # the y extents of a row, relative to its diffusion: poly, metal1, metal2
    set extents {}
    foreach row $rows {
        set m1lo 0.07
        set m2lo 1e9
        dict for {net span} [dict get $row buses] {
            set m1lo [expr {min($m1lo, [lindex $span 0] - 0.005)}]
            set m2lo [expr {min($m2lo, [lindex $span 0])}]
        }
        # a Metal1 column needs 0.09 um2 (M1.d): at least 0.32 um tall
        set m1lo [expr {min($m1lo, $w - 0.07 - 0.32)}]
        if {$m2lo > 1e8} {set m2lo 0}
        lappend extents [dict create poly {-0.18 0.38} m1 [list $m1lo [expr {$w + 0.335}]] \
            m2 [list $m2lo [expr {$w + 0.33}]]]
    }
    set polyhi [expr {$w + 0.38}]
    # stack the rows
    set ys {}
    set y 0.0
    for {set r 0} {$r < $nrows} {incr r} {
        if {$r > 0} {
            set below [lindex $extents [expr {$r - 1}]]
            set here [lindex $extents $r]
            set pitch [expr {max($polyhi + 0.18 - [lindex [dict get $here poly] 0],
                                 [lindex [dict get $below m1] 1] + 0.18 - [lindex [dict get $here m1] 0],
                                 [lindex [dict get $below m2] 1] + 0.21 - [lindex [dict get $here m2] 0])}]
            set y [expr {$y + $pitch}]
        }
        lappend ys [meepa::snap $y]
    }

    # centre the rows on the longest
    set longest 0
    foreach row $rows {set longest [expr {max($longest, [dict get $row chain length])}]}
    set offsets {}
    foreach row $rows {
        lappend offsets [meepa::snap [expr {($longest - [dict get $row chain length]) / 2.0}]]
    }

    # which nets need trunks: nets with buses in more than one row, but the ring's
    set busrows {}
    for {set r 0} {$r < $nrows} {incr r} {
        foreach net [dict keys [dict get [lindex $rows $r] buses]] {
            dict lappend busrows $net $r
        }
    }
    set trunks {left {} right {}}
    dict for {net list} $busrows {
        if {$net ne $ringnet && [llength $list] > 1} {
            set side [expr {[dict exists $exits $net] ? [dict get $exits $net] : "right"}]
            dict lappend trunks $side $net
        }
    }
    set trunkx {}
    set i 0
    foreach net [dict get $trunks left] {
        dict set trunkx $net [expr {-0.22 - 0.15 - 0.52 * $i}]
        incr i
    }
    set i 0
    foreach net [dict get $trunks right] {
        dict set trunkx $net [expr {$longest + 0.22 + 0.15 + 0.52 * $i}]
        incr i
    }

    # the ring's inner box: 0.5 um from the devices for thick-oxide taps (pSD.i1/j1 and
    # implant spacing), 0.6 um for thin-oxide ones, so that ThickGateOx ends between
    set ringspec [meepa::ring_parameters [dict merge {x1 0 y1 0 x2 1 y2 1} [dict get $spec ring]]]
    set clear [expr {[dict get $ringspec hv] ? 0.5 : 0.6}]
    set ix1 [expr {-$clear}]
    set ix2 [expr {$longest + $clear}]
    foreach net [dict get $trunks left] {set ix1 [expr {min($ix1, [dict get $trunkx $net] - 0.15 - 0.22)}]}
    foreach net [dict get $trunks right] {set ix2 [expr {max($ix2, [dict get $trunkx $net] + 0.15 + 0.22)}]}
    set first [lindex $extents 0]
    set last [lindex $extents end]
    set ytop [lindex $ys end]
    set iy1 [expr {min(-$clear, -0.18 - 0.25, [lindex [dict get $first m1] 0] - 0.2, [lindex [dict get $first m2] 0] - 0.1)}]
    set iy2 [expr {$ytop + max($w + $clear, $polyhi + 0.25, [lindex [dict get $last m1] 1] + 0.2, [lindex [dict get $last m2] 1] + 0.1)}]
    set ringspec [dict merge $ringspec [dict create x1 [meepa::snap $ix1] y1 [meepa::snap $iy1] \
        x2 [meepa::snap $ix2] y2 [meepa::snap $iy2]]]
    lassign [meepa::ring_shapes $ringspec] ringshapes ring
    set shapes [concat $shapes $ringshapes]
    lassign [dict get $ring bbox] bx1 by1 bx2 by2
    set rw [dict get $ring width]
    set ringleft [expr {$ix1 - $rw / 2.0}]
    set ringright [expr {$ix2 + $rw / 2.0}]

    # draw each row
    set trunkspan {}
    set ports {}
    set middle [expr {$nrows / 2}]
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $rows $r]
        set y0 [lindex $ys $r]
        set x0 [lindex $offsets $r]
        set strips [dict get $row chain strips]
        set gates [dict get $row chain gates]
        set ties [dict get $row ties]
        set buses [dict get $row buses]
        set gatebus [dict get $row gatebus]
        # diffusion islands
        foreach island [dict get $row chain islands] {
            lassign $island a b
            lappend shapes [list $difftype [expr {$x0 + $a}] $y0 [expr {$x0 + $b}] [expr {$y0 + $w}]]
        }
        # strips reaching a pad
        set reach {}
        dict for {i s} $ties {
            if {$s ne ""} {dict set reach $s 1}
        }
        # bus connection points, per net: x of each via
        set points {}
        set i 0
        foreach s $strips {
            set net [dict get $s net]
            set xc [expr {$x0 + [dict get $s xc]}]
            lassign [dict get $s m1] m1a m1b
            lappend shapes [list $conttype [expr {$xc - 0.08}] [expr {$y0 + 0.07}] [expr {$xc + 0.08}] [expr {$y0 + $w - 0.07}]]
            set lo 0.07
            set hi [expr {$w - 0.07}]
            if {[dict exists $buses $net] && $net ne $gatebus} {
                lassign [dict get $buses $net] b1 b2
                set lo [expr {min($lo, $b1 - 0.005)}]
                set hi [expr {max($hi, $b2 + 0.005)}]
                lappend shapes [list via1 [expr {$xc - 0.1}] [expr {$y0 + $b1}] [expr {$xc + 0.1}] [expr {$y0 + $b2}]]
                dict lappend points $net $xc
            }
            set lo [expr {min($lo, $w - 0.07 - 0.32)}]
            if {[dict exists $reach $i]} {set hi [expr {$w + 0.335}]}
            lappend shapes [list metal1 [expr {$x0 + $m1a}] [expr {$y0 + $lo}] [expr {$x0 + $m1b}] [expr {$y0 + $hi}]]
            incr i
        }
        # gates: channel, end cap, straps of neighbouring gates of one net, contacts, pads
        set ngates [llength $gates]
        for {set i 0} {$i < $ngates} {incr i} {
            set g [lindex $gates $i]
            set gx1 [expr {$x0 + [dict get $g x1]}]
            set gx2 [expr {$x0 + [dict get $g x2]}]
            lappend shapes [list $gatetype $gx1 $y0 $gx2 [expr {$y0 + $w}]]
            lappend shapes [list poly $gx1 [expr {$y0 - 0.18}] $gx2 $y0]
            lappend shapes [list poly $gx1 [expr {$y0 + $w}] $gx2 [expr {$y0 + $polyhi}]]
            # the pad, drawn over the run of this gate and the next ones of its net
            set nx [expr {$i + 1}]
            set joined [expr {$nx < $ngates && ![dict get $g dummy] && ![dict get [lindex $gates $nx] dummy]
                              && [dict get [lindex $gates $nx] net] eq [dict get $g net]}]
            if {$joined} {
                set nx1 [expr {$x0 + [dict get [lindex $gates $nx] x1]}]
                lappend shapes [list poly $gx2 [expr {$y0 + $w + 0.07}] $nx1 [expr {$y0 + $polyhi}]]
            }
            set pa $gx1
            set pb $gx2
            set tie [dict get $ties $i]
            # over the strip it is tied to, and over strips of its net that reach up beside it
            foreach side {left right} {
                set k [dict get $g $side]
                if {$k eq $tie || ([dict exists $reach $k] && [dict get [lindex $strips $k] net] eq [dict get $g net])} {
                    lassign [dict get [lindex $strips $k] m1] m1a m1b
                    set pa [expr {min($pa, $x0 + $m1a)}]
                    set pb [expr {max($pb, $x0 + $m1b)}]
                }
            }
            # and clear of a strip beside it that reaches up for another net
            set free {left 1 right 1}
            foreach side {left right} {
                set k [dict get $g $side]
                if {[dict exists $reach $k] && [dict get [lindex $strips $k] net] ne [dict get $g net]} {
                    if {$side eq "left"} {set pa [expr {max($pa, $gx1 + 0.14)}]} else {set pb [expr {min($pb, $gx2 - 0.14)}]}
                    dict set free $side 0
                }
            }
            # a pad under 0.09 um2 (M1.d) grows over the strips below it that stay low, which
            # leaves every pad of a gate 0.43 um long or more as it was
            set short [expr {0.43 - ($pb - $pa)}]
            set sides [expr {[dict get $free left] + [dict get $free right]}]
            if {$short > 1e-9 && $sides > 0} {
                set grow [expr {ceil($short / $sides * 200.0 - 1e-6) / 200.0}]
                if {[dict get $free left]} {set pa [expr {$pa - $grow}]}
                if {[dict get $free right]} {set pb [expr {$pb + $grow}]}
            }
            # the poly contact lies on the gate, under the pad, 0.07 um inside both
            set ca [expr {max($gx1, $pa) + 0.07}]
            set cb [expr {min($gx2, $pb) - 0.07}]
            if {$cb - $ca < 0.16 - 1e-9 || $pb - $pa < 0.29 - 1e-9} {
                error "meepa: $name: a gate [format %g [expr {[dict get $g x2] - [dict get $g x1]}]] um long leaves no room for its poly contact beside its neighbours"
            }
            lappend shapes [list pc $ca [expr {$y0 + $w + 0.15}] $cb [expr {$y0 + $w + 0.31}]]
            lappend shapes [list metal1 $pa [expr {$y0 + $w + 0.125}] $pb [expr {$y0 + $w + 0.335}]]
            if {$joined} {
                lappend shapes [list metal1 $gx2 [expr {$y0 + $w + 0.125}] [expr {$x0 + [dict get [lindex $gates $nx] x1]}] [expr {$y0 + $w + 0.335}]]
            }
            if {![dict get $g dummy] && [dict get $g net] eq $gatebus} {
                set xm [expr {(max($gx1, $pa) + min($gx2, $pb)) / 2.0}]
                lappend shapes [list via1 [expr {$xm - 0.1}] [expr {$y0 + $w + 0.13}] [expr {$xm + 0.1}] [expr {$y0 + $w + 0.33}]]
                dict lappend points $gatebus $xm
            }
        }
        # buses
        dict for {net span} $buses {
            lassign $span b1 b2
            if {![dict exists $points $net]} continue
            set xs [dict get $points $net]
            set xa [expr {min([tcl::mathfunc::min {*}$xs] - 0.15, $x0)}]
            set xb [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x0 + [dict get $row chain length])}]
            if {$net eq $ringnet} {
                # on to the ring on both sides
                set xa [expr {$ringleft - 0.15}]
                set xb [expr {$ringright + 0.15}]
                foreach xr [list $ringleft $ringright] {
                    lappend shapes [list via1 [expr {$xr - 0.1}] [expr {$y0 + $b1}] [expr {$xr + 0.1}] [expr {$y0 + $b2}]]
                }
            }
            if {[dict exists $trunkx $net]} {
                set xt [dict get $trunkx $net]
                set xa [expr {min($xa, $xt - 0.15)}]
                set xb [expr {max($xb, $xt + 0.15)}]
                lappend shapes [list via1 [expr {$xt - 0.1}] [expr {$y0 + $b1}] [expr {$xt + 0.1}] [expr {$y0 + $b2}]]
                dict lappend trunkspan $net [expr {$y0 + $b1}] [expr {$y0 + $b2}]
            }
            # one bus of a port net, in the middle row or the nearest to it, goes on to the edge
            if {[dict exists $exits $net] && $net ne $ringnet && ![dict exists $ports $net]} {
                set rows_of [dict get $busrows $net]
                set best [lindex [lsort -command [list meepa::nearest $middle] $rows_of] 0]
                if {$best == $r} {
                    if {[dict get $exits $net] eq "left"} {
                        set xa $bx1
                        dict set ports $net [list metal2 $bx1 [expr {$y0 + $b1}] [expr {$bx1 + 0.4}] [expr {$y0 + $b2}]]
                    } else {
                        set xb $bx2
                        dict set ports $net [list metal2 [expr {$bx2 - 0.4}] [expr {$y0 + $b1}] $bx2 [expr {$y0 + $b2}]]
                    }
                }
            }
            lappend shapes [list metal2 $xa [expr {$y0 + $b1}] $xb [expr {$y0 + $b2}]]
        }
    }
    # trunks
    dict for {net span} $trunkspan {
        set xt [dict get $trunkx $net]
        set lo [tcl::mathfunc::min {*}$span]
        set hi [tcl::mathfunc::max {*}$span]
        lappend shapes [list metal1 [expr {$xt - 0.15}] [expr {$lo - 0.05}] [expr {$xt + 0.15}] [expr {$hi + 0.05}]]
    }
    # the ring's net is a port on the ring's bottom side
    if {$ringnet in [dict get $spec ports]} {
        lassign [dict get $ring sides bottom] x1 y1 x2 y2
        dict set ports $ringnet [list metal1 [expr {$x1 + $rw}] $y1 [expr {$x2 - $rw}] $y2]
    }
    foreach net [dict get $spec ports] {
        if {![dict exists $ports $net]} {
            error "meepa: $name has no place for its port $net"
        }
    }

    # paint, with the lower-left corner at the origin
    set dx [expr {-$bx1}]
    set dy [expr {-$by1}]
    meepa::fresh_cell $name
    meepa::paint_shapes $shapes $dx $dy
    set moved {}
    foreach net [dict get $spec ports] {
        lassign [dict get $ports $net] layer x1 y1 x2 y2
        set box [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        meepa::label_port $net $layer {*}$box
        dict set moved $net [list $layer {*}[lmap v $box {meepa::snap $v}]]
    }
    set well {}
    if {[llength [dict get $ring well]] == 4} {
        lassign [dict get $ring well] x1 y1 x2 y2
        set well [lmap v [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]] {meepa::snap $v}]
    }
    return [dict create cell $name bbox [list 0 0 [meepa::snap [expr {$bx2 - $bx1}]] [meepa::snap [expr {$by2 - $by1}]]] \
        ports $moved rows $nrows well $well]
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

# the width of a mirror row of n working units, roughly, in um
proc meepa::mirror_row_length {l n dummies} {
    return [expr {($n + 2 * $dummies) * ($l + 0.38) + 0.3 + 0.68 + 2.5}]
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
        # the fewest rows, odd so that the input sits in the middle one, that keep it 40 um wide
        set rows 1
        while {$rows < $total && [meepa::mirror_row_length $l [expr {($total + $rows - 1) / $rows}] $dummies] > 40.0} {
            incr rows [expr {$rows + 2 <= $total ? 2 : 1}]
        }
    }
    meepa::require_integer rows $rows 1 $total
    set supply [expr {[dict get $p kind] eq "pmos" ? "vdd" : "vss"}]
    set ring [expr {[dict get $p kind] eq "pmos" ? "ntap" : "ptap"}]

    # share the outputs out; the middle row takes one fewer and the input, in its middle
    set middle [expr {$rows / 2}]
    set counts {}
    for {set r 0} {$r < $rows} {incr r} {lappend counts 0}
    for {set i 0} {$i < $total} {incr i} {
        set r [expr {$i % $rows}]
        lset counts $r [expr {[lindex $counts $r] + 1}]
    }
    # the middle row's count includes the input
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
