# the pixel's pMOS mirror: one diode-connected input unit and $sizes::mirror_ratio outputs
meepa::mirror mirror_pixel [dict create w $sizes::mirror_w l $sizes::mirror_l ratio $sizes::mirror_ratio]
