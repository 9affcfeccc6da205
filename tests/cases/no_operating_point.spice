.subckt ddnwpsub nwell bn w=1u l=1u
Rjunction nwell bn 1e12
.ends
.subckt stand_in_element vo vfb
Rfirst vo middle 1g
Rsecond middle vfb 1g
.ends
.subckt stand_in_pixel0 pd vo vb vdd vss
Iload vdd vss 2.5e-08
Vvo vo vss 1.0
Xelement vo vfb stand_in_element
Rvfb vfb vss 1meg
.ends
.subckt stand_in_pixel1 pd vo vb vdd vss
Iload vdd vss 2.5e-08
Vvo vo vss 1.0
Xelement vo vfb stand_in_element
Rvfb vfb vss 1meg
.ends
.subckt stand_in_pixel2 pd vo vb vdd vss
Iload vdd vss 2.5e-08
Vvo vo vss 1.0
Xelement vo vfb stand_in_element
Rvfb vfb vss 1meg
.ends
.subckt stand_in_pixel3 pd vo vb vdd vss
Iload vdd vss 2.5e-08
Vvo vo vss 1.0
Xelement vo vfb stand_in_element
Rvfb vfb vss 1meg
.ends
.subckt stand_in_pixel4 pd vo vb vdd vss
Iload vdd vss 2.5e-08
Vvo vo vss 1.0
Xelement vo vfb stand_in_element
Rvfb vfb vss 1meg
.ends
.subckt stand_in_pixel5 pd vo vb vdd vss
Iload vdd vss 2.5e-08
Vvo vo vss 1.0
Xelement vo vfb stand_in_element
Rvfb vfb vss 1meg
.ends
.subckt stand_in_pixel6 pd vo vb vdd vss
Iload vdd vss 2.5e-08
Vvo vo vss 1.0
Xelement vo vfb stand_in_element
Rvfb vfb vss 1meg
.ends
.subckt stand_in_pixel7 pd vo vb vdd vss
Iload vdd vss 2.5e-08
Vvo vo vss 1.0
Xelement vo vfb stand_in_element
Rvfb vfb vss 1meg
.ends
.subckt photoreceptor_group pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vo0 vo1 vo2 vo3 vo4 vo5 vo6 vo7 vb col sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 vdd vss
Xpixel0 pd0 vo0 vb vdd vss stand_in_pixel0
Vpd0 pd0 vss 0.4
Xpixel1 pd1 vo1 vb vdd vss stand_in_pixel1
Vpd1 pd1 vss 0.4
Xpixel2 pd2 vo2 vb vdd vss stand_in_pixel2
Vpd2 pd2 vss 0.4
Xpixel3 pd3 vo3 vb vdd vss stand_in_pixel3
Vpd3 pd3 vss 0.4
Xpixel4 pd4 vo4 vb vdd vss stand_in_pixel4
Vpd4 pd4 vss 0.4
Xpixel5 pd5 vo5 vb vdd vss stand_in_pixel5
Vpd5 pd5 vss 0.4
Xpixel6 pd6 vo6 vb vdd vss stand_in_pixel6
Vpd6 pd6 vss 0.4
Xpixel7 pd7 vo7 vb vdd vss stand_in_pixel7
Vpd7 pd7 vss 0.4
* the bias has no fixed point, because v(vb) = 1 + v(vb)^2 has no real root
Rvb vb vss 1meg
Bvb vss vb I = 1u * (1 + v(vb) * v(vb))
.ends
