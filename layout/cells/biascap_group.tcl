meepa::new_cell biascap_group
meepa::biascap [dict create unit $sizes::biascap_unit rows $sizes::biascap_rows columns $sizes::biascap_columns]
