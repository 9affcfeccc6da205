netlist::subckt guard_ptap {vss} {}
