* stand-in photoreceptor_group of sources
*
* pixel 0 rests at other levels than pixels 1 to 7, and every output follows its
* photocurrent through a first-order lag of 1 Gohm and 517.3 fF (2 tau_p at 27 C)
.subckt stand_in_element a b rest=0.55
Vmiddle middle 0 {rest}
.ends stand_in_element
.subckt stand_in_pixel pd vo vb vdd vss level=0.9 rest=0.55
Iload vdd vss 0.125n
Vpd pd vss 0.4
Fsense vss lag Vpd 1
Rlag lag vss 1g
Clag lag vss 517.3f
Bvo vo vss V = {level} + 10 * v(lag)
Xelement vo vfb stand_in_element rest={rest}
Cvfb vfb vss 1p
.ends stand_in_pixel
.subckt photoreceptor_group pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vo0 vo1 vo2 vo3 vo4 vo5 vo6 vo7 vb col sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 vdd vss
Xpixel0 pd0 vo0 vb vdd vss stand_in_pixel level=0.8 rest=0.45
Xpixel1 pd1 vo1 vb vdd vss stand_in_pixel
Xpixel2 pd2 vo2 vb vdd vss stand_in_pixel
Xpixel3 pd3 vo3 vb vdd vss stand_in_pixel
Xpixel4 pd4 vo4 vb vdd vss stand_in_pixel
Xpixel5 pd5 vo5 vb vdd vss stand_in_pixel
Xpixel6 pd6 vo6 vb vdd vss stand_in_pixel
Xpixel7 pd7 vo7 vb vdd vss stand_in_pixel
Vvb vb vss 2.5
.ends photoreceptor_group
