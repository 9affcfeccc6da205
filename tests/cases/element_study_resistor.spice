* linear stand-in for the adaptive element, 1 Tohm from a to b through middle
.subckt element_pixel a b
Rfirst a middle 0.5t
Rsecond middle b 0.5t
.ends element_pixel
