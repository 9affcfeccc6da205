* linear stand-in of an element whose internal node leaks to ground
.subckt element_variant a b
Rfirst a node1 0.5t
Rsecond node1 b 0.5t
Rleak node1 0 1t
.ends element_variant
