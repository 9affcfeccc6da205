# a substrate-tap ring alone, around a 10 x 10 um opening, tied to vss
meepa::guard_ring_cell guard_ptap {inner_w 10 inner_h 10 kind ptap net vss}
