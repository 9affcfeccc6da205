.include ../build/benches/element_well.spice
.csparam check_well_w={element_well_w}
.csparam check_well_l={element_well_l}
* neither the MOS model nor Magic's extraction holds the junction of the element's n-well to
* the substrate, so the kit's diode is added on each well, sized by the layout run of element_pixel
Xwell0 xdut.xpixel0.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell1 xdut.xpixel1.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell2 xdut.xpixel2.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell3 xdut.xpixel3.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell4 xdut.xpixel4.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell5 xdut.xpixel5.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell6 xdut.xpixel6.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell7 xdut.xpixel7.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
