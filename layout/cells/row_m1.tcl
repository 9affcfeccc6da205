# the feedback transistor M1: one nMOS unit between dummies, its bulk (the ring) on vss
meepa::row row_m1 [dict create kind nmos w $sizes::m1_w l $sizes::m1_l]
