* element stand-in whose held copy shorts two sources, so no operating point exists
.subckt element_pixel a b
Vshort a b 0
Rmiddle a middle 1g
.ends element_pixel
