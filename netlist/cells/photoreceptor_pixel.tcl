source [file join [file dirname [info script]] mirror_pixel.tcl]
source [file join [file dirname [info script]] row_m1.tcl]
source [file join [file dirname [info script]] row_m2.tcl]
source [file join [file dirname [info script]] element_pixel.tcl]
source [file join [file dirname [info script]] divider_pixel.tcl]
source [file join [file dirname [info script]] compensation_pixel.tcl]
source [file join [file dirname [info script]] row_follower.tcl]
source [file join [file dirname [info script]] row_select.tcl]

netlist::subckt photoreceptor_pixel {pd vo vb col sel_n vdd vss} {
    netlist::line "Xfeedback vb vfb pd vss row_m1"
    netlist::line "Xamplifier vo pd vss vss row_m2"
    netlist::line "Xmirror vb vo vdd mirror_pixel"
    netlist::line "Xelement vo vfb element_pixel"
    netlist::line "Xdivider vfb vo vss divider_pixel"
    netlist::line "Xcompensation pd vo compensation_pixel"
    netlist::line "Xfollower vss vo source vdd row_follower"
    netlist::line "Xselect source sel_n col vdd row_select"
}
