* device without a width
.subckt block_no_width a b vss
XM1  a  b  vss  vss  sg13_lv_nmos l=1u
.ends block_no_width
