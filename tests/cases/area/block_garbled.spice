* unreadable length
.subckt block_garbled a b vss
XM1  a  b  vss  vss  sg13_lv_nmos w=2u l=1uu
.ends block_garbled
