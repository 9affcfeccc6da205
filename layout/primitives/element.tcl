proc meepa::element {name given} {
    set p [meepa::parameters element $given {rows 1} {w l}]
    dict set p kind pmos
    meepa::check_mos element $p
    set rows [meepa::require_integer rows [dict get $p rows] 1 2]
    set a [meepa::unit a a middle]
    set b [meepa::unit b b middle]
    set layout [expr {$rows == 1 ? [list [list $a $b]] : [list [list $a] [list $b]]}]
    # the well and its ring sit on the internal middle node, so that the pixel draws the
    # well's junction leakage from vo through a, never from vfb or vdd
    set spec [dict create type p w [dict get $p w] l [dict get $p l] rows $layout \
        ring {kind ntap net middle} exits {a left b right} order {middle a b} ports {a b}]
    return [meepa::array $name $spec]
}

# the n-well size for the testbenches' ddnwpsub diodes, from the dict of meepa::element
proc meepa::write_element_well {path drawn} {
    file delete -force $path
    if {[catch {dict get $drawn cell} cell] || [catch {dict get $drawn well} well]} {
        error "meepa: write_element_well needs the dict of meepa::element, got '$drawn'"
    }
    if {[llength $well] != 4} {
        error "meepa: $cell has no n-well box, got '$well'"
    }
    foreach value $well {
        meepa::require_number "n-well corner of $cell" $value
    }
    lassign $well x1 y1 x2 y2
    set sizes {}
    foreach {key low high} [list w $x1 $x2 l $y1 $y2] {
        set size [meepa::snap [expr {$high - $low}]]
        if {$size <= 0} {
            error "meepa: $cell n-well $key is $size um, not a positive size"
        }
        dict set sizes $key [string trimright [string trimright [format %.3f $size] 0] .]
    }

    # write beside the target and rename, so that a failed run leaves no half file
    file mkdir [file dirname $path]
    set partial $path.partial
    set channel [open $partial w]
    puts $channel "* n-well of $cell, written by meepa::write_element_well from the drawn cell"
    puts $channel ".param element_well_w=[dict get $sizes w]u element_well_l=[dict get $sizes l]u"
    close $channel
    file rename -force $partial $path
    return $sizes
}
