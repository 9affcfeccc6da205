source [file join [file dirname [info script]] mirror_pixel.tcl]
source [file join [file dirname [info script]] row_m1.tcl]
source [file join [file dirname [info script]] row_m2.tcl]
source [file join [file dirname [info script]] element_pixel.tcl]
source [file join [file dirname [info script]] divider_pixel.tcl]
source [file join [file dirname [info script]] compensation_pixel.tcl]

netlist::subckt photoreceptor_pixel {pd vo vb vdd vss} {
    netlist::line "Xfeedback vb vfb pd vss row_m1"
    netlist::line "Xamplifier vo pd vss vss row_m2"
    netlist::line "Xmirror vb vo vdd mirror_pixel"
    netlist::line "Xelement vo vfb element_pixel"
    netlist::line "Xdivider vfb vo vss divider_pixel"
    netlist::line "Xcompensation pd vo compensation_pixel"
}
