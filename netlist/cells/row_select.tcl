netlist::subckt row_select {d g s vdd} {
    netlist::mos pmos unit1 d g s vdd $sizes::select_w $sizes::select_l
}
