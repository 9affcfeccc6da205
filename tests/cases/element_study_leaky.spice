* linear stand-in for the adaptive element with a leak from middle to ground
.subckt element_pixel a b
Rfirst a middle 0.5t
Rsecond middle b 0.5t
Rleak middle 0 1t
.ends element_pixel
