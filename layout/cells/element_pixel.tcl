# the pixel's adaptive element: two diode-connected pMOS back to back, their n-well on
# the internal middle node
meepa::element element_pixel [dict create w $sizes::element_w l $sizes::element_l]
