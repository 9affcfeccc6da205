# the pixel's active-low select: one pMOS unit between dummies, its bulk (the ring) on vdd
meepa::row row_select [dict create kind pmos w $sizes::select_w l $sizes::select_l]
