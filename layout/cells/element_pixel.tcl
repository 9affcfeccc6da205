# the pixel's adaptive element: two diode-connected pMOS back to back, their n-well on
# the internal middle node
set drawn [meepa::element element_pixel [dict create w $sizes::element_w l $sizes::element_l \
    rows $sizes::element_rows]]

# the testbenches size each element's well diode from this file
meepa::write_element_well [file join $root build benches element_well.spice] $drawn
