* ---------------------------------------------------------------------------
* refbuf_div.spice  rhigh mid-supply divider with power-down switch
* ---------------------------------------------------------------------------
.subckt refbuf_div vdda vss en enb vmid

* supply switch
* 0.5 um length keeps the fast_hot leakage low; 10 um width keeps the
* on-resistance near 1 kOhm, which pulls vmid low by about 0.15 mV
XMsw   top   enb  vdda  vdda  sg13_lv_pmos w=5u l=0.5u ng=2

* upper leg, 4 x 206 um of 0.6 um rhigh = 2 MOhm, 494 um2 of body
XRu1   top   nu1  vss  rhigh w=0.6u l=206u
XRu2   nu1   nu2  vss  rhigh w=0.6u l=206u
XRu3   nu2   nu3  vss  rhigh w=0.6u l=206u
XRu4   nu3   vmid vss  rhigh w=0.6u l=206u

* lower leg, same segments; it also parks vmid at vss in power-down
XRl1   vmid  nl1  vss  rhigh w=0.6u l=206u
XRl2   nl1   nl2  vss  rhigh w=0.6u l=206u
XRl3   nl2   nl3  vss  rhigh w=0.6u l=206u
XRl4   nl3   vss  vss  rhigh w=0.6u l=206u

.ends refbuf_div
