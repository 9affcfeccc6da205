netlist::subckt column_load {d g s vdd} {
    netlist::mos pmos unit1 d g s vdd $sizes::column_load_w $sizes::column_load_l
}
