netlist::subckt row_follower {d g s vdd} {
    netlist::mos pmos unit1 d g s vdd $sizes::follower_w $sizes::follower_l
}
