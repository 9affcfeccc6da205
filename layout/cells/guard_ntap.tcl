meepa::guard_ring_cell guard_ntap {inner_w 10 inner_h 10 kind ntap net vdd}
