meepa::row column_load [dict create kind pmos w $sizes::column_load_w l $sizes::column_load_l]
