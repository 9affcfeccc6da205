namespace eval meepa {
    # n-well enclosure of an n+ tap (NW.e1 inside ThickGateOx, NW.e outside)
    variable ring_well_enclosure {1 0.62 0 0.24}
    # a 0.16 um contact and 0.07 um of Activ either side
    variable ring_min_width 0.30
    # Act.e asks at least 0.15 um2 of enclosed area
    variable ring_min_inner 0.5
}

proc meepa::ring_parameters {given} {
    set p [meepa::parameters guard_ring $given {width 0.4 hv auto} {x1 y1 x2 y2 kind net}]
    foreach key {x1 y1 x2 y2} {
        meepa::require_number $key [dict get $p $key]
    }
    meepa::require_number width [dict get $p width] $meepa::ring_min_width 10
    if {[dict get $p kind] ni {ptap ntap}} {
        error "meepa: guard_ring kind must be ptap or ntap, got '[dict get $p kind]'"
    }
    # ntap rings are thick-oxide because magic allows no thin-oxide n+ in a well of sg13_hv
    # devices, and ptap rings thin-oxide, which need 0.24 um to a foreign n-well, not 0.62 (NW.f)
    if {[dict get $p hv] eq "auto"} {
        dict set p hv [expr {[dict get $p kind] eq "ntap" ? 1 : 0}]
    }
    meepa::require_integer hv [dict get $p hv] 0 1
    set net [dict get $p net]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        error "meepa: guard_ring net must be a plain net name, got '$net'"
    }
    foreach {low high} {x1 x2 y1 y2} {
        set size [expr {[dict get $p $high] - [dict get $p $low]}]
        if {$size < $meepa::ring_min_inner} {
            error "meepa: guard_ring inner box $low..$high is $size um, below its minimum $meepa::ring_min_inner"
        }
    }
    return $p
}

# ring shapes and geometry
proc meepa::ring_shapes {given} {
    set p [meepa::ring_parameters $given]
    dict with p {}
    set w $width
    set X1 [expr {$x1 - $w}]
    set Y1 [expr {$y1 - $w}]
    set X2 [expr {$x2 + $w}]
    set Y2 [expr {$y2 + $w}]
    # plain diffusion rather than magic's ntap and ptap types, whose ntap grows an nBuLay
    if {$kind eq "ptap"} {
        set diff [expr {$hv ? "hvpsd" : "psd"}]
        set cont [expr {$hv ? "hvpsc" : "psc"}]
    } else {
        set diff [expr {$hv ? "hvnsd" : "nsd"}]
        set cont [expr {$hv ? "hvnsc" : "nsc"}]
    }
    set sides [dict create \
        left [list $X1 $Y1 $x1 $Y2] right [list $x2 $Y1 $X2 $Y2] \
        bottom [list $X1 $Y1 $X2 $y1] top [list $X1 $y2 $X2 $Y2]]
    set shapes {}
    dict for {side box} $sides {
        lappend shapes [list $diff {*}$box] [list metal1 {*}$box]
    }
    # contact strips
    set half [expr {$w / 2.0}]
    set cx1 [expr {$x1 - $half}]
    set cx2 [expr {$x2 + $half}]
    set cy1 [expr {$y1 - $half}]
    set cy2 [expr {$y2 + $half}]
    lappend shapes [list $cont $x1 [expr {$cy1 - 0.08}] $x2 [expr {$cy1 + 0.08}]]
    lappend shapes [list $cont $x1 [expr {$cy2 - 0.08}] $x2 [expr {$cy2 + 0.08}]]
    lappend shapes [list $cont [expr {$cx1 - 0.08}] [expr {$y1 + 0.2}] [expr {$cx1 + 0.08}] [expr {$y2 - 0.2}]]
    lappend shapes [list $cont [expr {$cx2 - 0.08}] [expr {$y1 + 0.2}] [expr {$cx2 + 0.08}] [expr {$y2 - 0.2}]]
    set well {}
    set bbox [list $X1 $Y1 $X2 $Y2]
    if {$kind eq "ntap"} {
        set grow [dict get $meepa::ring_well_enclosure $hv]
        set well [list [expr {$X1 - $grow}] [expr {$Y1 - $grow}] [expr {$X2 + $grow}] [expr {$Y2 + $grow}]]
        set shapes [linsert $shapes 0 [list nwell {*}$well]]
        set bbox $well
    }
    set geometry [dict create ring [list $X1 $Y1 $X2 $Y2] inner [list $x1 $y1 $x2 $y2] bbox $bbox \
        width $w net $net kind $kind hv $hv well $well sides $sides]
    return [list $shapes $geometry]
}

# shapes in layer order
proc meepa::paint_shapes {shapes {dx 0} {dy 0}} {
    set order {nwell hvpdiff hvndiff pdiff ndiff hvnsd hvpsd nsd psd hvpfet hvnfet pfet nfet poly
               hvpdc hvndc pdc ndc hvnsc hvpsc nsc psc pc metal1 metal2 via1}
    foreach layer $order {
        foreach shape $shapes {
            lassign $shape kind x1 y1 x2 y2
            if {$kind eq $layer} {
                meepa::rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
            }
        }
    }
    foreach shape $shapes {
        if {[lindex $shape 0] ni $order} {
            error "meepa: no painting order for layer [lindex $shape 0]"
        }
    }
}

# magic reads back a NAME.mag that the last build left on its search path, so wipe it
proc meepa::fresh_cell {name} {
    meepa::new_cell $name
    select top cell
    set box [box values]
    if {[lindex $box 0] != [lindex $box 2] && [lindex $box 1] != [lindex $box 3]} {
        erase *
        erase labels
        select top cell
        foreach child [cellname list children $name] {
            # no generator here places subcells, so any child is stale
            error "meepa: stale cell $name places $child"
        }
    }
    select clear
    box values 0 0 0 0
    return $name
}

proc meepa::guard_ring {given} {
    lassign [meepa::ring_shapes $given] shapes geometry
    meepa::paint_shapes $shapes
    return $geometry
}

proc meepa::guard_ring_cell {name given} {
    set p [meepa::parameters guard_ring_cell $given {width 0.4 hv auto} {inner_w inner_h kind net}]
    meepa::require_number inner_w [dict get $p inner_w] $meepa::ring_min_inner
    meepa::require_number inner_h [dict get $p inner_h] $meepa::ring_min_inner
    set ring [dict merge [dict remove $p inner_w inner_h] \
        [dict create x1 0 y1 0 x2 [dict get $p inner_w] y2 [dict get $p inner_h]]]
    lassign [meepa::ring_shapes $ring] shapes geometry
    lassign [dict get $geometry bbox] bx by
    set dx [expr {-$bx}]
    set dy [expr {-$by}]
    meepa::fresh_cell $name
    meepa::paint_shapes $shapes $dx $dy
    lassign [dict get $geometry sides bottom] x1 y1 x2 y2
    set w [dict get $geometry width]
    meepa::label_port [dict get $p net] metal1 [expr {$x1 + $w + $dx}] [expr {$y1 + $dy}] \
        [expr {$x2 - $w + $dx}] [expr {$y2 + $dy}]
    return $name
}
