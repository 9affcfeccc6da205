set drawn [meepa::element element_pixel [dict create w $sizes::element_w l $sizes::element_l \
    rows $sizes::element_rows]]

# well diode for the testbenches
meepa::write_element_well [file join $root build benches element_well.spice] $drawn
