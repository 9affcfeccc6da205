source [file join [file dirname [info script]] photoreceptor_pixel.tcl]
source [file join [file dirname [info script]] biascap_group.tcl]

set ports {}
for {set pixel 0} {$pixel < $sizes::group_pixels} {incr pixel} {lappend ports pd$pixel}
for {set pixel 0} {$pixel < $sizes::group_pixels} {incr pixel} {lappend ports vo$pixel}
lappend ports vb col
for {set pixel 0} {$pixel < $sizes::group_pixels} {incr pixel} {lappend ports sel_n$pixel}
lappend ports vdd vss

netlist::subckt photoreceptor_group $ports {
    for {set pixel 0} {$pixel < $sizes::group_pixels} {incr pixel} {
        netlist::line "Xpixel$pixel pd$pixel vo$pixel vb col sel_n$pixel vdd vss photoreceptor_pixel"
    }
    netlist::line "Xbias vb vdd biascap_group"
}
