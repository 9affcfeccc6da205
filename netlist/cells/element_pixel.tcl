netlist::subckt element_pixel {a b} {
    # the n-well and both sources sit on the middle node, never on a terminal
    netlist::mos pmos a a a middle middle $sizes::element_w $sizes::element_l
    netlist::mos pmos b b b middle middle $sizes::element_w $sizes::element_l
}
