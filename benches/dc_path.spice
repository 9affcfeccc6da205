* dc paths of the testbenches, from each element's middle node to vfb and from vo to the
* middle node
*
* vfb and the middle node reach the rest of the pixel only through the element (1e-15 S
* when cold) and the MIM divider, and on the R and C extraction ngspice finds no operating
* point for them without help. Each path is a resistor with an ac resistance of 1e30 ohm,
* so .ac never sees it, in series with a switch that opens 1 ns into a transient.
*
* The main path runs from the middle node to vfb, where vfb rests when the well leaks,
* never from vo. The link from vo to the middle node sets the rest level of the middle
* node when the element conducts too little to set it. It is 1e-10 S at 27 C and falls
* tenfold every 23 K, so at 85 C (3e-13 S) it stays far below the forward junction of the
* element's first device, which carries the well's leakage of about 3 pA.
.subckt dc_path vo middle vfb open
Rfeedback middle feedback 1g ac=1e30
Sfeedback feedback vfb open 0 dc_path_switch
Rlink vo link r={1e10 * exp((temper - 27) / 10)} ac=1e30
Slink link middle open 0 dc_path_switch
.ends dc_path

.model dc_path_switch sw vt=0.5 vh=0.1 ron=1 roff=1e21
Vdc_path_open dc_path_open 0 pwl(0 1 1n 0)
Xdc0 vo0 xdut.xpixel0.xelement.middle xdut.xpixel0.vfb dc_path_open dc_path
Xdc1 vo1 xdut.xpixel1.xelement.middle xdut.xpixel1.vfb dc_path_open dc_path
Xdc2 vo2 xdut.xpixel2.xelement.middle xdut.xpixel2.vfb dc_path_open dc_path
Xdc3 vo3 xdut.xpixel3.xelement.middle xdut.xpixel3.vfb dc_path_open dc_path
Xdc4 vo4 xdut.xpixel4.xelement.middle xdut.xpixel4.vfb dc_path_open dc_path
Xdc5 vo5 xdut.xpixel5.xelement.middle xdut.xpixel5.vfb dc_path_open dc_path
Xdc6 vo6 xdut.xpixel6.xelement.middle xdut.xpixel6.vfb dc_path_open dc_path
Xdc7 vo7 xdut.xpixel7.xelement.middle xdut.xpixel7.vfb dc_path_open dc_path
