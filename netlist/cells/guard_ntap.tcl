netlist::subckt guard_ntap {vdd} {}
