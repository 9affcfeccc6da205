source [file join [file dirname [info script]] photoreceptor_group.tcl]
source [file join [file dirname [info script]] column_load.tcl]

set ports {}
for {set pixel 0} {$pixel < $sizes::group_pixels} {incr pixel} {lappend ports pd$pixel}
for {set pixel 0} {$pixel < $sizes::group_pixels} {incr pixel} {lappend ports vo$pixel}
lappend ports vb col col_bias
for {set pixel 0} {$pixel < $sizes::group_pixels} {incr pixel} {lappend ports sel_n$pixel}
lappend ports vdd vss

netlist::subckt photoreceptor_column $ports {
    netlist::line "Xgroup [lsearch -all -inline -not -exact $ports col_bias] photoreceptor_group"
    netlist::line "Xload col col_bias vdd vdd column_load"
}
