namespace eval meepa {
    variable mim_cells {}
}

proc meepa::require_mim_unit {name value} {
    set kit [sg13g2::cap_cmim_defaults]
    set minimum [expr {max([dict get $kit wmin], [dict get $kit lmin])}]
    set maximum [expr {min([dict get $kit wmax], [dict get $kit lmax])}]
    meepa::require_number $name $value $minimum $maximum
    # the unit is drawn about its centre, so half of it must lie on the 5 nm grid
    if {abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
        error "meepa: parameter $name is $value, not a multiple of 0.01 um"
    }
    return $value
}

# dense array geometry
proc meepa::mim_geometry {unit} {
    set plate [expr {$unit + 1.2}]
    set gap [expr {$plate > 10.0 ? 0.6 : 0.24}]
    set top [expr {max($unit - 0.4, 1.64)}]
    # a strap narrower than the top metal square leaves a notch below TM1.b
    set strap [expr {$top >= 4.92 ? 1.64 : $top}]
    return [dict create unit $unit plate $plate gap $gap top $top strap $strap \
        pitch [expr {$plate + $gap}]]
}

# one generated cell per size
proc meepa::mim_cell {unit {coverage 100}} {
    variable mim_cells
    set key $unit/$coverage
    if {![dict exists $mim_cells $key] || [cellname list exists [dict get $mim_cells $key]] eq "0"} {
        set parameters [dict merge [sg13g2::cap_cmim_defaults] [list w $unit l $unit ccov $coverage]]
        dict set mim_cells $key [magic::gencell_makecell sg13g2::cap_cmim {*}$parameters]
    }
    return [dict get $mim_cells $key]
}

# unit centre at (x, y)
proc meepa::mim_place {cell instname x y} {
    select clear
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent [meepa::snap $x] [meepa::snap $y]
    identify $instname
    select clear
}

proc meepa::snap_box {box} {
    return [lmap value $box {meepa::snap $value}]
}

proc meepa::via4_cut {x y} {
    meepa::rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc meepa::topvia_cut {x y} {
    meepa::rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# TopMetal1 straps between units
proc meepa::mim_straps {geometry centres cells {skip {}}} {
    set half [expr {[dict get $geometry top] / 2.0}]
    set width [expr {[dict get $geometry strap] / 2.0}]
    dict for {key value} $cells {
        lassign [split $key ,] i j
        lassign [dict get $centres $key] x y
        set east [expr {$i + 1}],$j
        if {[dict exists $cells $east] && [list $key $east] ni $skip} {
            set xe [lindex [dict get $centres $east] 0]
            meepa::rect metal6 [expr {$x + $half}] [expr {$y - $width}] [expr {$xe - $half}] [expr {$y + $width}]
        }
        set north $i,[expr {$j + 1}]
        if {[dict exists $cells $north] && [list $key $north] ni $skip} {
            set yn [lindex [dict get $centres $north] 1]
            meepa::rect metal6 [expr {$x - $width}] [expr {$y + $half}] [expr {$x + $width}] [expr {$yn - $half}]
        }
    }
}

# top plate down to Metal4
proc meepa::mim_exit {left edge} {
    set right [expr {$left + 1.64}]
    set middle [expr {$left + 0.82}]
    set island_top [expr {$edge - 0.24}]
    set island_bottom [expr {$island_top - 0.62}]
    set bottom [expr {$island_bottom - 0.32}]

    meepa::rect metal5 $left $island_bottom $right $island_top
    meepa::topvia_cut $middle [expr {$island_bottom + 0.31}]
    meepa::rect metal6 $left $bottom $right $edge
    set pad [list $left $bottom $right $island_top]
    meepa::rect metal4 {*}$pad
    foreach x [list [expr {$left + 0.255}] [expr {$right - 0.255}]] {
        meepa::via4_cut $x [expr {$island_bottom + 0.31}]
    }
    return $pad
}

# exit depth below the plates
proc meepa::mim_exit_depth {} {
    return 1.18
}

# columns of the active array
proc meepa::divider_columns {count} {
    for {set columns [expr {int(sqrt($count))}]} {$columns > 1} {incr columns -1} {
        if {$count % $columns == 0} {
            return $columns
        }
    }
    return 1
}

# point-symmetric unit assignment
proc meepa::centroid_pattern {columns rows small large} {
    set count [expr {$columns * $rows}]
    if {$small + $large != $count} {
        error "meepa: $small small and $large large units do not fill a $columns x $rows array"
    }
    if {$count % 2 == 0 && $small % 2 != 0} {
        error "meepa: divider cannot place $small small and $large large units point-symmetrically in a $columns x $rows array, both counts must be even"
    }

    set minority [expr {$small <= $large ? "small" : "large"}]
    set majority [expr {$minority eq "small" ? "large" : "small"}]
    set wanted [expr {min($small, $large)}]
    set kinds [lrepeat $count $majority]
    set chosen {}
    if {$count % 2 == 1} {
        set centre [expr {$count / 2}]
        if {$wanted % 2 == 1} {
            lset kinds $centre $minority
            lappend chosen $centre
            incr wanted -1
        }
    }

    # mirror pairs and radii
    set xc [expr {($columns - 1) / 2.0}]
    set yc [expr {($rows - 1) / 2.0}]
    set pairs {}
    set total 0.0
    for {set index 0} {$index < $count / 2} {incr index} {
        set x [expr {$index % $columns}]
        set y [expr {$index / $columns}]
        set radius [expr {($x - $xc) ** 2 + ($y - $yc) ** 2}]
        lappend pairs [list $index [expr {$count - 1 - $index}] $radius]
        set total [expr {$total + $radius}]
    }
    set needed [expr {$wanted / 2}]
    if {$needed == 0} {
        return $kinds
    }

    # spread the minority pairs
    set taken {}
    set points $chosen
    for {set step 0} {$step < $needed} {incr step} {
        set best -1
        set best_score -1.0
        foreach pair $pairs {
            lassign $pair first second radius
            if {$first in $taken} continue
            if {[llength $points] == 0} {
                set score [expr {1e6 - $radius}]
            } else {
                set score 1e9
                foreach point $points {
                    foreach member [list $first $second] {
                        set distance [expr {hypot($member % $columns - $point % $columns, $member / $columns - $point / $columns)}]
                        set score [expr {min($score, $distance)}]
                    }
                }
            }
            if {$score > $best_score + 1e-9} {
                set best $first
                set best_score $score
            }
        }
        lappend taken $best
        lappend points $best [expr {$count - 1 - $best}]
    }

    # swap pairs while the minority's mean squared radius moves toward the array's,
    # so that a quadratic gradient cancels too
    set target [expr {$total / [llength $pairs]}]
    set radii {}
    foreach pair $pairs {
        dict set radii [lindex $pair 0] [lindex $pair 2]
    }
    set improved 1
    while {$improved} {
        set improved 0
        set sum 0.0
        foreach index $taken {
            set sum [expr {$sum + [dict get $radii $index]}]
        }
        set deviation [expr {abs($sum - $needed * $target)}]
        foreach out $taken {
            foreach pair $pairs {
                set in [lindex $pair 0]
                if {$in in $taken} continue
                set trial [expr {abs($sum - [dict get $radii $out] + [dict get $radii $in] - $needed * $target)}]
                if {$trial < $deviation - 1e-9} {
                    set taken [lreplace $taken [lsearch $taken $out] [lsearch $taken $out] $in]
                    set improved 1
                    break
                }
            }
            if {$improved} break
        }
    }

    foreach index $taken {
        lset kinds $index $minority
        lset kinds [expr {$count - 1 - $index}] $minority
    }
    return $kinds
}

# common-centroid MIM divider
proc meepa::divider {parameters} {
    set parameters [meepa::parameters divider $parameters {dummy 1} {unit small large}]
    set unit [meepa::require_mim_unit unit [dict get $parameters unit]]
    set small [meepa::require_integer small [dict get $parameters small] 1]
    set large [meepa::require_integer large [dict get $parameters large] 1]
    set dummy [meepa::require_integer dummy [dict get $parameters dummy] 0 1]
    set count [expr {$small + $large}]
    if {$count > 256} {
        error "meepa: divider has $count units, above its maximum 256"
    }
    set columns [meepa::divider_columns $count]
    set rows [expr {$count / $columns}]
    set kinds [meepa::centroid_pattern $columns $rows $small $large]

    # the exit of vfb crosses a dummy beside that dummy's own narrowed top contact
    set contact 1.24
    set piece [expr {0.2 + $contact + (1.64 - $contact) / 2.0}]
    set strip_left [expr {$piece + 1.64}]
    if {$dummy && $strip_left + 1.64 > $unit - 0.2 + 1e-9} {
        error "meepa: divider unit $unit um is below [expr {$strip_left + 1.84}] um, too narrow for the vfb exit across the dummy ring"
    }

    set geometry [meepa::mim_geometry $unit]
    dict with geometry {}
    set parent [cellname list self]
    set regular [meepa::mim_cell $unit]
    if {$dummy} {
        set coverage [format +%.9f [expr {100.0 * $contact / ($unit - 0.4)}]]
        set narrowed [meepa::mim_cell $unit $coverage]
    }
    load $parent

    # unit grid with dummy ring
    set across [expr {$columns + 2 * $dummy}]
    set up [expr {$rows + 2 * $dummy}]
    set floor [meepa::mim_exit_depth]
    set exit_column [expr {($across - 1) / 2}]
    set centres {}
    set grid {}
    for {set j 0} {$j < $up} {incr j} {
        for {set i 0} {$i < $across} {incr i} {
            set x [expr {$i * $pitch + $plate / 2.0}]
            set y [expr {$floor + $j * $pitch + $plate / 2.0}]
            dict set centres $i,$j [list $x $y]
            set column [expr {$i - $dummy}]
            set row [expr {$j - $dummy}]
            if {$column < 0 || $row < 0 || $column >= $columns || $row >= $rows} {
                dict set grid $i,$j dummy
            } else {
                dict set grid $i,$j [lindex $kinds [expr {$row * $columns + $column}]]
            }
        }
    }
    set width [expr {($across - 1) * $pitch + $plate}]
    set height [expr {$floor + ($up - 1) * $pitch + $plate}]

    # MIM units
    dict for {key kind} $grid {
        lassign [split $key ,] i j
        lassign [dict get $centres $key] x y
        set cell $regular
        if {$kind eq "dummy" && $i == $exit_column && $j == 0} {
            set cell $narrowed
        }
        meepa::mim_place $cell ${kind}_${i}_$j $x $y
    }

    # active top plate mesh
    set active [dict filter $grid value {[sl]*}]
    meepa::mim_straps $geometry $centres $active

    # vfb exit
    lassign [dict get $centres $exit_column,0] x y
    if {$dummy} {
        set left [expr {$x - $unit / 2.0 + $strip_left}]
    } else {
        set left [expr {$x - 0.82}]
    }
    set pad_common [meepa::mim_exit $left $floor]
    set active_bottom [expr {$y + ($dummy ? $pitch : 0.0) - $top / 2.0}]
    meepa::rect metal6 $left $floor [expr {$left + 1.64}] $active_bottom

    # dummy plates tied together
    if {$dummy} {
        set ring [dict filter $grid value dummy]
        meepa::mim_straps $geometry $centres $ring [list [list $exit_column,0 [expr {$exit_column + 1}],0]]
        for {set i 0} {$i < $across} {incr i} {
            set x [lindex [dict get $centres $i,0] 0]
            if {$i == $exit_column} {
                set x [expr {$x - $unit / 2.0 + $piece - 0.82}]
            }
            meepa::rect metal6 [expr {$x - 0.82}] [expr {$floor - 0.34}] [expr {$x + 0.82}] [expr {$floor + 0.8}]
            meepa::rect via5 [expr {$x - 0.31}] [expr {$floor - 0.02}] [expr {$x + 0.31}] [expr {$floor + 0.6}]
        }
    }

    # bottom plate fingers and spines
    set low [dict create]
    set high [dict create]
    dict for {key kind} $grid {
        lassign [split $key ,] i j
        lassign [dict get $centres $key] x y
        set left_band [expr {$x - $plate / 2.0 + 0.3}]
        set right_band [expr {$x + $plate / 2.0 - 0.3}]
        if {$kind eq "small"} {
            set band $left_band
            if {![dict exists $high $i] || [dict get $high $i] < $y} {
                dict set high $i $y
            }
        } else {
            set band $right_band
            if {![dict exists $low $i] || [dict get $low $i] > $y} {
                dict set low $i $y
            }
        }
        meepa::via4_cut $band [expr {$y - 0.205}]
        meepa::via4_cut $band [expr {$y + 0.205}]
    }
    set last [expr {$across - 1}]
    set spine_small [expr {$floor + 0.3}]
    set spine_large [expr {$height - 0.3}]
    set reach 0.0
    dict for {i y} $high {
        set x [expr {[lindex [dict get $centres $i,0] 0] - $plate / 2.0 + 0.3}]
        meepa::rect metal4 [expr {$x - 0.15}] [expr {$spine_small - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.4}]
        set reach [expr {max($reach, $x + 0.15)}]
    }
    # last large finger to pad
    dict set low $last [expr {$floor + 0.4}]
    set start $width
    dict for {i y} $low {
        set x [expr {[lindex [dict get $centres $i,0] 0] + $plate / 2.0 - 0.3}]
        meepa::rect metal4 [expr {$x - 0.15}] [expr {$y - 0.4}] [expr {$x + 0.15}] [expr {$spine_large + 0.15}]
        set start [expr {min($start, $x - 0.15)}]
    }
    meepa::rect metal4 0 [expr {$spine_small - 0.15}] $reach [expr {$spine_small + 0.15}]
    meepa::rect metal4 $start [expr {$spine_large - 0.15}] $width [expr {$spine_large + 0.15}]

    # port labels
    set side [expr {min(2.0, ($plate - 0.24) / 2.0)}]
    set pad_small [list 0 $floor $side [expr {$floor + 2.0}]]
    set pad_large [list [expr {$width - $side}] $floor $width [expr {$floor + 2.0}]]
    meepa::label_port common metal4 {*}$pad_common
    meepa::label_port small metal4 {*}$pad_small
    meepa::label_port large metal4 {*}$pad_large

    set bbox [meepa::top_bbox divider]
    return [dict create bbox $bbox columns $columns rows $rows kinds $kinds \
        ports [dict create common [meepa::snap_box $pad_common] small [meepa::snap_box $pad_small] \
            large [meepa::snap_box $pad_large]]]
}
