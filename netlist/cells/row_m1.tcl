netlist::subckt row_m1 {d g s vss} {
    netlist::mos nmos unit1 d g s vss $sizes::m1_w $sizes::m1_l
}
