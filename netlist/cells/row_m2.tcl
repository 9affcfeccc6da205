netlist::subckt row_m2 {d g s vss} {
    netlist::mos nmos unit1 d g s vss $sizes::m2_w $sizes::m2_l
}
