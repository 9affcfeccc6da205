namespace eval netlist {
    variable lines {}
}

proc netlist::line {text} {
    variable lines
    lappend lines $text
}

proc netlist::um {value} {
    return [format %gu $value]
}

# parallel units are repeated instances, because ngspice can drop m= on a subcircuit
proc netlist::mos {kind name d g s b w l} {
    line "X$name $d $g $s $b sg13_hv_$kind w=[um $w] l=[um $l] ng=1"
}

proc netlist::cmim {name top bottom w l} {
    line "X$name $top $bottom cap_cmim w=[um $w] l=[um $l]"
}

proc netlist::subckt {name ports body} {
    line ".subckt $name $ports"
    uplevel 1 $body
    line ".ends $name"
}
