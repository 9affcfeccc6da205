meepa::row row_follower [dict create kind pmos w $sizes::follower_w l $sizes::follower_l]
