# the column's current source: one pMOS unit between dummies, its bulk (the ring) on vdd
meepa::row column_load [dict create kind pmos w $sizes::column_load_w l $sizes::column_load_l]
