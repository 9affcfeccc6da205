# The adaptive element: two back-to-back diode-connected sg13_hv_pmos in one n-well.
#
#   meepa::element CELL {w W l L ?rows 1|2?}
#
# Device A: drain = gate = a, source = bulk = middle; device B: drain = gate = b,
# source = bulk = middle.  The two share their source strip (rows 1), or stand one above
# the other (rows 2, for a squarer cell).  The n-well and its ntap ring are tied to the
# middle node only, which is internal: the ports are a (Metal2 stub, left edge) and
# b (Metal2 stub, right edge).  Draws a new cell CELL with its origin at its lower-left
# corner; returns the dict of meepa::array.

proc meepa::element {name given} {
    set p [meepa::parameters element $given {rows 1} {w l}]
    dict set p kind pmos
    meepa::check_mos element $p
    set rows [meepa::require_integer rows [dict get $p rows] 1 2]
    set a [meepa::unit a a middle]
    set b [meepa::unit b b middle]
    set layout [expr {$rows == 1 ? [list [list $a $b]] : [list [list $a] [list $b]]}]
    set spec [dict create type p w [dict get $p w] l [dict get $p l] rows $layout \
        ring {kind ntap net middle} exits {a left b right} order {middle a b} ports {a b}]
    return [meepa::array $name $spec]
}
