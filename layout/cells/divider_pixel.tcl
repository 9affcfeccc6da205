meepa::new_cell divider_pixel
meepa::divider [dict create unit $sizes::divider_unit small $sizes::divider_small large $sizes::divider_large]
