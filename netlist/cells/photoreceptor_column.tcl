source [file join [file dirname [info script]] photoreceptor_group.tcl]
source [file join [file dirname [info script]] column_load.tcl]

set ports {}
for {set pixel 0} {$pixel < $sizes::group_pixels} {incr pixel} {lappend ports pd$pixel}
for {set pixel 0} {$pixel < $sizes::group_pixels} {incr pixel} {lappend ports vo$pixel}
lappend ports vb col col_bias col_park
for {set pixel 0} {$pixel < $sizes::group_pixels} {incr pixel} {lappend ports sel_n$pixel}
lappend ports park_n vdd vss

netlist::subckt photoreceptor_column $ports {
    set group_ports [lsearch -all -inline -not -regexp $ports {^(col_bias|col_park|park_n)$}]
    netlist::line "Xgroup $group_ports photoreceptor_group"
    netlist::line "Xload col col_bias vdd vdd column_load"
    netlist::line "Xpark_follower vss col_park park_source vdd row_follower"
    netlist::line "Xpark_select park_source park_n col vdd row_select"
}
