netlist::subckt mirror_pixel {in out vdd} {
    netlist::mos pmos input in in vdd vdd $sizes::mirror_w $sizes::mirror_l
    for {set unit 1} {$unit <= $sizes::mirror_ratio} {incr unit} {
        netlist::mos pmos out$unit out in vdd vdd $sizes::mirror_w $sizes::mirror_l
    }
}
