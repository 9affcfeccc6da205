namespace eval meepa {}

# coordinates are microns throughout, snapped to the 5 nm grid
proc meepa::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc meepa::require_number {name value {minimum ""} {maximum ""}} {
    if {$value eq "" || ![string is double -strict $value]} {
        error "meepa: parameter $name must be a number, got '$value'"
    }
    if {$minimum ne "" && $value < $minimum} {
        error "meepa: parameter $name is $value, below its minimum $minimum"
    }
    if {$maximum ne "" && $value > $maximum} {
        error "meepa: parameter $name is $value, above its maximum $maximum"
    }
    return $value
}

proc meepa::require_integer {name value {minimum ""} {maximum ""}} {
    if {$value eq "" || ![string is integer -strict $value]} {
        error "meepa: parameter $name must be a whole number, got '$value'"
    }
    return [meepa::require_number $name $value $minimum $maximum]
}

# take a parameter dictionary, fill defaults, refuse unknown and missing keys
proc meepa::parameters {procname given defaults required} {
    if {[catch {dict size $given}]} {
        error "meepa: $procname parameters are not a key-value list: '$given'"
    }
    foreach key [dict keys $given] {
        if {![dict exists $defaults $key] && $key ni $required} {
            error "meepa: $procname has no parameter '$key'"
        }
    }
    foreach key $required {
        if {![dict exists $given $key]} {
            error "meepa: $procname needs parameter '$key'"
        }
    }
    return [dict merge $defaults $given]
}

proc meepa::rect {layer x1 y1 x2 y2} {
    box values [meepa::snap $x1] [meepa::snap $y1] [meepa::snap $x2] [meepa::snap $y2]
    paint $layer
}

proc meepa::clear {layer x1 y1 x2 y2} {
    box values [meepa::snap $x1] [meepa::snap $y1] [meepa::snap $x2] [meepa::snap $y2]
    erase $layer
}

# start an empty cell and make it the edit cell
proc meepa::new_cell {name} {
    if {[cellname list exists $name] ne "0"} {
        error "meepa: cell $name is drawn twice in one session"
    }
    # a NAME.mag left in the output folder would be read back and drawn over
    file delete -force $name.mag
    load $name
    return $name
}

# place a kit device generator cell with its origin at (x, y)
proc meepa::place_device {parent device instname x y parameters {orientation 0}} {
    set defaults [sg13g2::${device}_defaults]
    set generated [magic::gencell_makecell sg13g2::$device {*}[dict merge $defaults $parameters]]
    load $parent
    select clear
    box values 0 0 0 0
    getcell $generated $orientation child 0 0 parent [meepa::snap $x] [meepa::snap $y]
    identify $instname
    select clear
    return $instname
}

proc meepa::bbox {instname} {
    select clear
    select cell $instname
    set values [box values]
    select clear
    return $values
}

# label a piece of metal in the edit cell as a port
proc meepa::label_port {name layer x1 y1 x2 y2 {class ""} {use ""}} {
    meepa::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    if {$class ne ""} {port class $class}
    if {$use ne ""} {port use $use}
}

# a straight wire of the given width between two points on one axis
proc meepa::wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x1 != $x2 && $y1 != $y2} {
        error "meepa: wire on $layer from ($x1,$y1) to ($x2,$y2) is not straight"
    }
    meepa::rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# one cut between metal N and metal N+1, with landing pads on both
proc meepa::via {level x y} {
    set cuts {1 via1 2 via2 3 via3 4 via4}
    if {![dict exists $cuts $level]} {
        error "meepa: no via level $level"
    }
    meepa::rect metal$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    meepa::rect metal[expr {$level + 1}] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    meepa::rect [dict get $cuts $level] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a stack of cuts from metal LOW up to metal HIGH at one point
proc meepa::via_stack {low high x y} {
    for {set level $low} {$level < $high} {incr level} {
        meepa::via $level $x $y
    }
    # a lone pad between two cuts is under the minimum metal area
    for {set level [expr {$low + 1}]} {$level < $high} {incr level} {
        meepa::rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# place a project cell with its lower-left corner at (x, y)
proc meepa::place_cell {parent cell instname x y {orientation 0}} {
    load $parent
    select clear
    # magic refuses a cell dropped exactly on a copy of itself, so drop it far off and move it
    box values -1000 -1000 -1000 -1000
    getcell $cell $orientation
    identify $instname
    lassign [meepa::bbox $instname] left bottom
    select cell $instname
    move [expr {$x - $left}]um [expr {$y - $bottom}]um
    select clear
    return $instname
}

# the box of a port label of a placed instance, in parent coordinates
proc meepa::port_box {instname label} {
    select clear
    box values 0 0 0 0
    if {[catch {findlabel $instname/$label}]} {
        error "meepa: instance $instname has no label $label"
    }
    set found [box values]
    if {$found eq "0 0 0 0"} {
        error "meepa: instance $instname has no label $label"
    }
    return $found
}

# the top cell's box, which a generator must draw from the origin
proc meepa::top_bbox {procname} {
    select top cell
    set bbox [box values]
    select clear
    if {abs([lindex $bbox 0]) > 1e-6 || abs([lindex $bbox 1]) > 1e-6} {
        error "meepa: $procname drew a box from [lrange $bbox 0 1], not from the origin"
    }
    return $bbox
}
