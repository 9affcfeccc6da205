* vfb and the element's middle node reach the pixel only through the element and the MIM
* divider, so ngspice finds no operating point for them on the extraction without help. Each
* path is 1e30 ohm at AC and has a switch that opens 1 ns into a transient.
.subckt dc_path vo middle vfb open
* the main path ties vfb to the middle node, where vfb rests when the well leaks, never to vo
Rfeedback middle feedback 1g ac=1e30
Sfeedback feedback vfb open 0 dc_path_switch
* the link from vo sets the middle node's rest level when the element conducts too little. It
* falls tenfold every 23 K from 1e-10 S at 27 C, so it stays far below the forward junction of
* the element's first device, which carries the well's leakage of about 3 pA at 85 C.
Rlink vo link r={1e10 * exp((temper - 27) / 10)} ac=1e30
Slink link middle open 0 dc_path_switch
.ends dc_path

.model dc_path_switch sw vt=0.5 vh=0.1 ron=1 roff=1e21
Vdc_path_open dc_path_open 0 pwl(0 1 1n 0)
* paths of each pixel
Xdc0 vo0 xdut.xpixel0.xelement.middle xdut.xpixel0.vfb dc_path_open dc_path
Xdc1 vo1 xdut.xpixel1.xelement.middle xdut.xpixel1.vfb dc_path_open dc_path
Xdc2 vo2 xdut.xpixel2.xelement.middle xdut.xpixel2.vfb dc_path_open dc_path
Xdc3 vo3 xdut.xpixel3.xelement.middle xdut.xpixel3.vfb dc_path_open dc_path
Xdc4 vo4 xdut.xpixel4.xelement.middle xdut.xpixel4.vfb dc_path_open dc_path
Xdc5 vo5 xdut.xpixel5.xelement.middle xdut.xpixel5.vfb dc_path_open dc_path
Xdc6 vo6 xdut.xpixel6.xelement.middle xdut.xpixel6.vfb dc_path_open dc_path
Xdc7 vo7 xdut.xpixel7.xelement.middle xdut.xpixel7.vfb dc_path_open dc_path
