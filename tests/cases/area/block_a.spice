* drawn block of known device area
.subckt block_a vdd vss in out
XM1  out  in  vss  vss  sg13_lv_nmos w=4u l=1u ng=2
XM2  out  in  vdd  vdd  sg13_lv_pmos w=9u
+ l=1u
.ends block_a
