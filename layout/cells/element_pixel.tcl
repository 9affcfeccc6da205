meepa::element element_pixel [dict create w $sizes::element_w l $sizes::element_l rows $sizes::element_rows]
