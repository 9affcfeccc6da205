netlist::subckt biascap_group {top bottom} {
    set count [expr {$sizes::biascap_rows * $sizes::biascap_columns}]
    for {set unit 1} {$unit <= $count} {incr unit} {
        netlist::cmim unit$unit top bottom $sizes::biascap_unit $sizes::biascap_unit
    }
}
