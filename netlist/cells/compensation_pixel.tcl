netlist::subckt compensation_pixel {top bottom} {
    netlist::cmim unit1 top bottom $sizes::compensation_unit $sizes::compensation_unit
}
