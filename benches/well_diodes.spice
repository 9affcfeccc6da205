* n-well to substrate junction of each pixel's adaptive element
*
* Neither the MOS model nor Magic's extraction holds the junction between the element's
* n-well and the substrate, so the testbenches add the kit's n-well to p-substrate diode
* on each well, sized to the drawn well. The layout run of element_pixel writes the size.
.include ../build/benches/element_well.spice
.csparam check_well_w={element_well_w}
.csparam check_well_l={element_well_l}
Xwell0 xdut.xpixel0.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell1 xdut.xpixel1.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell2 xdut.xpixel2.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell3 xdut.xpixel3.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell4 xdut.xpixel4.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell5 xdut.xpixel5.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell6 xdut.xpixel6.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
Xwell7 xdut.xpixel7.xelement.middle 0 ddnwpsub w={element_well_w} l={element_well_l}
