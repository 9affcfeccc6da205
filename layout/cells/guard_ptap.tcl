meepa::guard_ring_cell guard_ptap {inner_w 10 inner_h 10 kind ptap net vss}
