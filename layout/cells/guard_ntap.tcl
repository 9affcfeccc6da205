# an n-well tap ring alone, around a 10 x 10 um opening that its NWell covers, tied to vdd
meepa::guard_ring_cell guard_ntap {inner_w 10 inner_h 10 kind ntap net vdd}
