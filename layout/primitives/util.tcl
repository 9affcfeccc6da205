namespace eval meepa {}

# 5 nm grid
proc meepa::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc meepa::snap_up {value} {
    return [expr {ceil($value * 200.0 - 1e-6) / 200.0}]
}

# transistor array rules
namespace eval meepa {
    # contacts and diffusion
    variable contact_size 0.16
    variable gate_to_diffusion_contact 0.11
    variable diffusion_past_contact 0.07
    # wider than Act.b, 0.21, between the islands of a row
    variable diffusion_spacing 0.30
    variable strip_width 0.30
    # a strip 0.30 um wide needs this height for 0.09 um2 of Metal1 (M1.d)
    variable strip_min_height 0.32

    # poly and gates
    variable gate_poly_past_diffusion 0.18
    variable poly_to_diffusion 0.07
    variable poly_spacing 0.18
    variable poly_past_contact 0.07
    # Cnt.e asks 0.14
    variable poly_contact_to_diffusion 0.15

    # metal and vias
    variable via1_size 0.2
    # magic's via1 has 5 nm of Metal1 around it
    variable via1_metal1_enclosure 0.005
    variable via1_metal_endcap 0.05
    variable metal1_spacing 0.18
    variable metal2_width 0.2
    variable metal2_spacing 0.21
    variable trunk_width 0.30
    variable trunk_spacing 0.22
    # a gate pad 0.21 um tall needs this length for 0.09 um2 of Metal1 (M1.d)
    variable pad_min_length 0.43
    variable bus_below_diffusion_top 0.08
    variable port_length 0.4

    # ring clearances by thick oxide
    variable device_to_ring {1 0.5 0 0.6}
    variable poly_to_ring 0.25
    variable metal1_to_ring 0.2
    variable metal2_to_ring 0.1

    # derived values, each snapped because a sum such as 0.2 + 0.21 misses 0.41 by a rounding error
    variable gate_to_diffusion_end \
        [meepa::snap [expr {$gate_to_diffusion_contact + $contact_size + $diffusion_past_contact}]]
    variable gate_to_gate_over_contact [meepa::snap [expr {2 * $gate_to_diffusion_contact + $contact_size}]]
    variable gate_to_contact_centre [meepa::snap [expr {$gate_to_diffusion_contact + $contact_size / 2.0}]]
    variable poly_contact_top [meepa::snap [expr {$poly_contact_to_diffusion + $contact_size}]]
    variable gate_poly_top [meepa::snap [expr {$poly_contact_top + $poly_past_contact}]]
    variable gate_via_bottom [meepa::snap [expr {$poly_contact_to_diffusion + ($contact_size - $via1_size) / 2.0}]]
    variable gate_via_top [meepa::snap [expr {$gate_via_bottom + $via1_size}]]
    variable gate_pad_bottom [meepa::snap [expr {$gate_via_bottom - $via1_metal1_enclosure}]]
    variable gate_pad_top [meepa::snap [expr {$gate_via_top + $via1_metal1_enclosure}]]
    variable metal2_pitch [meepa::snap [expr {$metal2_width + $metal2_spacing}]]
    variable trunk_pitch [meepa::snap [expr {$trunk_width + $trunk_spacing}]]
    variable bus_past_via [meepa::snap [expr {$via1_size / 2.0 + $via1_metal_endcap}]]
    variable pad_inset_beside_strip \
        [meepa::snap [expr {$metal1_spacing + $strip_width / 2.0 - $gate_to_contact_centre}]]
}

# rule values into the caller
proc meepa::rules {args} {
    foreach name $args {
        uplevel 1 [list upvar #0 ::meepa::$name $name]
    }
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

proc meepa::new_cell {name} {
    if {[cellname list exists $name] ne "0"} {
        error "meepa: cell $name is drawn twice in one session"
    }
    # a NAME.mag left in the output folder would be read back and drawn over
    file delete -force $name.mag
    load $name
    return $name
}

# device origin at (x, y)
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

proc meepa::label_port {name layer x1 y1 x2 y2 {class ""} {use ""}} {
    meepa::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    if {$class ne ""} {port class $class}
    if {$use ne ""} {port use $use}
}

proc meepa::wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x1 != $x2 && $y1 != $y2} {
        error "meepa: wire on $layer from ($x1,$y1) to ($x2,$y2) is not straight"
    }
    meepa::rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# one cut with landing pads
proc meepa::via {level x y} {
    set cuts {1 via1 2 via2 3 via3 4 via4}
    if {![dict exists $cuts $level]} {
        error "meepa: no via level $level"
    }
    meepa::rect metal$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    meepa::rect metal[expr {$level + 1}] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    meepa::rect [dict get $cuts $level] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc meepa::via_stack {low high x y} {
    for {set level $low} {$level < $high} {incr level} {
        meepa::via $level $x $y
    }
    # a lone pad between two cuts is under the minimum metal area
    for {set level [expr {$low + 1}]} {$level < $high} {incr level} {
        meepa::rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# lower-left corner at (x, y)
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

# port box in parent coordinates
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

proc meepa::top_bbox {procname} {
    select top cell
    set bbox [box values]
    select clear
    if {abs([lindex $bbox 0]) > 1e-6 || abs([lindex $bbox 1]) > 1e-6} {
        error "meepa: $procname drew a box from [lrange $bbox 0 1], not from the origin"
    }
    return $bbox
}
