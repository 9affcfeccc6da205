# the amplifier M2: one nMOS unit, drawn as two fingers of half its width, between dummies
meepa::row row_m2 [dict create kind nmos w $sizes::m2_w l $sizes::m2_l fingers 2]
