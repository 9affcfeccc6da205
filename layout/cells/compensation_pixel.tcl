meepa::new_cell compensation_pixel
meepa::biascap [dict create unit $sizes::compensation_unit rows 1 columns 1]
