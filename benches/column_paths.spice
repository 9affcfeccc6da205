* dc_path.spice and well_diodes.spice for a column under test, whose pixels sit one level
* down, so a change to either file must be made here too
.subckt dc_path vo middle vfb open
Rfeedback middle feedback 1g ac=1e30
Sfeedback feedback vfb open 0 dc_path_switch
Rlink vo link r={1e10 * exp((temper - 27) / 10)} ac=1e30
Slink link middle open 0 dc_path_switch
.ends dc_path

.model dc_path_switch sw vt=0.5 vh=0.1 ron=1 roff=1e21
Vdc_path_open dc_path_open 0 pwl(0 1 1n 0)
* paths of each pixel
Xdc0 vo0 xdut.xgroup.xpixel0.xelement.middle xdut.xgroup.xpixel0.vfb dc_path_open dc_path
Xdc1 vo1 xdut.xgroup.xpixel1.xelement.middle xdut.xgroup.xpixel1.vfb dc_path_open dc_path
Xdc2 vo2 xdut.xgroup.xpixel2.xelement.middle xdut.xgroup.xpixel2.vfb dc_path_open dc_path
Xdc3 vo3 xdut.xgroup.xpixel3.xelement.middle xdut.xgroup.xpixel3.vfb dc_path_open dc_path
Xdc4 vo4 xdut.xgroup.xpixel4.xelement.middle xdut.xgroup.xpixel4.vfb dc_path_open dc_path
Xdc5 vo5 xdut.xgroup.xpixel5.xelement.middle xdut.xgroup.xpixel5.vfb dc_path_open dc_path
Xdc6 vo6 xdut.xgroup.xpixel6.xelement.middle xdut.xgroup.xpixel6.vfb dc_path_open dc_path
Xdc7 vo7 xdut.xgroup.xpixel7.xelement.middle xdut.xgroup.xpixel7.vfb dc_path_open dc_path

* well diodes
.include ../build/benches/element_well.spice
.csparam check_well_w={element_well_w}
.csparam check_well_l={element_well_l}
Xwell0 xdut.xgroup.xpixel0.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell1 xdut.xgroup.xpixel1.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell2 xdut.xgroup.xpixel2.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell3 xdut.xgroup.xpixel3.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell4 xdut.xgroup.xpixel4.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell5 xdut.xgroup.xpixel5.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell6 xdut.xgroup.xpixel6.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell7 xdut.xgroup.xpixel7.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
