* dc path across each pixel's adaptive element, for the testbenches only
*
* vfb reaches vo only through the element (1e-15 to 1e-12 S) and the MIM divider, and
* ngspice's Newton iteration then leaves it floating in a wrong state (pd near -0.2 V,
* about 10 uA from vdd). 1 Gohm in series with 1e20 H pins vfb to vo at DC, where the
* element carries no current anyway, and is open at every frequency that a bench sweeps
* (under 1e-16 S at 1e-4 rad/s, against the element's 1e-15 S).
Rdc0 vo0 dc0 1g
Ldc0 dc0 xdut.xpixel0.vfb 1e20
Rdc1 vo1 dc1 1g
Ldc1 dc1 xdut.xpixel1.vfb 1e20
Rdc2 vo2 dc2 1g
Ldc2 dc2 xdut.xpixel2.vfb 1e20
Rdc3 vo3 dc3 1g
Ldc3 dc3 xdut.xpixel3.vfb 1e20
Rdc4 vo4 dc4 1g
Ldc4 dc4 xdut.xpixel4.vfb 1e20
Rdc5 vo5 dc5 1g
Ldc5 dc5 xdut.xpixel5.vfb 1e20
Rdc6 vo6 dc6 1g
Ldc6 dc6 xdut.xpixel6.vfb 1e20
Rdc7 vo7 dc7 1g
Ldc7 dc7 xdut.xpixel7.vfb 1e20
