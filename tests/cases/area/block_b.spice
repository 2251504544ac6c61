* undrawn block, one resistor and one switch in nm
.subckt block_b a b vss
XR1  a  n  vss  rhigh w=0.6u l=99u
XM1  n  b  vss  vss  sg13_lv_nmos w=1000n l=1000n
.ends block_b
