meepa::row row_select [dict create kind pmos w $sizes::select_w l $sizes::select_l]
