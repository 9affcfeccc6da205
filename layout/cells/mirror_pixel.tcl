meepa::mirror mirror_pixel [dict create w $sizes::mirror_w l $sizes::mirror_l ratio $sizes::mirror_ratio]
