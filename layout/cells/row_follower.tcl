# the pixel's follower: one pMOS unit between dummies, its bulk (the ring) on vdd
meepa::row row_follower [dict create kind pmos w $sizes::follower_w l $sizes::follower_l]
