proc meepa::biascap {parameters} {
    set parameters [meepa::parameters biascap $parameters {} {unit rows columns}]
    set unit [meepa::require_mim_unit unit [dict get $parameters unit]]
    set rows [meepa::require_integer rows [dict get $parameters rows] 1 16]
    set columns [meepa::require_integer columns [dict get $parameters columns] 1 16]

    set geometry [meepa::mim_geometry $unit]
    dict with geometry {}
    set floor [meepa::mim_exit_depth]
    set width [expr {($columns - 1) * $pitch + $plate}]
    set height [expr {$floor + ($rows - 1) * $pitch + $plate}]

    # both exits leave below the first row, so a single column must hold the two
    set top_left [expr {$plate / 2.0 - $top / 2.0}]
    set tab_left [expr {$width - 1.64}]
    if {$tab_left - ($top_left + 1.64) < 0.24 - 1e-9} {
        # strip, space and tab across the top plate square and the plate margin
        set least [expr {1.64 + 0.24 + 1.64 - 0.4}]
        error "meepa: biascap unit $unit um is below [format %.2f $least] um, too narrow for both port exits below one column"
    }

    set parent [cellname list self]
    set cell [meepa::mim_cell $unit]
    load $parent

    # MIM units
    set centres {}
    set units {}
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set x [expr {$i * $pitch + $plate / 2.0}]
            set y [expr {$floor + $j * $pitch + $plate / 2.0}]
            dict set centres $i,$j [list $x $y]
            dict set units $i,$j unit
            meepa::mim_place $cell unit_${i}_$j $x $y
        }
    }

    # plate straps and tabs
    meepa::mim_straps $geometry $centres $units
    set half [expr {$plate / 2.0}]
    dict for {key value} $units {
        lassign [split $key ,] i j
        lassign [dict get $centres $key] x y
        if {$i + 1 < $columns} {
            meepa::rect metal5 [expr {$x + $half}] [expr {$y - 0.5}] [expr {$x + $half + $gap}] [expr {$y + 0.5}]
        }
        if {$j + 1 < $rows} {
            meepa::rect metal5 [expr {$x - 0.5}] [expr {$y + $half}] [expr {$x + 0.5}] [expr {$y + $half + $gap}]
        }
    }

    # top plate exit
    set pad_top [meepa::mim_exit $top_left $floor]
    set square [expr {[lindex [dict get $centres 0,0] 1] - $top / 2.0}]
    meepa::rect metal6 $top_left $floor [expr {$top_left + 1.64}] $square

    # bottom plate exit
    set island_top $floor
    set island_bottom [expr {$floor - 0.86}]
    meepa::rect metal5 $tab_left $island_bottom $width $island_top
    foreach x [list [expr {$tab_left + 0.255}] [expr {$tab_left + 0.82}] [expr {$width - 0.255}]] {
        meepa::via4_cut $x [expr {$island_bottom + 0.31}]
    }
    set pad_bottom [list $tab_left 0 $width [expr {$floor - 0.24}]]

    # port labels
    meepa::label_port top metal4 {*}$pad_top
    meepa::label_port bottom metal4 {*}$pad_bottom

    set bbox [meepa::top_bbox biascap]
    return [dict create bbox $bbox ports [dict create top [meepa::snap_box $pad_top] bottom [meepa::snap_box $pad_bottom]]]
}
