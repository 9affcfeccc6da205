netlist::subckt divider_pixel {common small large} {
    for {set unit 1} {$unit <= $sizes::divider_small} {incr unit} {
        netlist::cmim small$unit common small $sizes::divider_unit $sizes::divider_unit
    }
    for {set unit 1} {$unit <= $sizes::divider_large} {incr unit} {
        netlist::cmim large$unit common large $sizes::divider_unit $sizes::divider_unit
    }
}
