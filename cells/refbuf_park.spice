* ---------------------------------------------------------------------------
* refbuf_park.spice  control buffers and power-down clamps
* ---------------------------------------------------------------------------
.subckt refbuf_park vdda vss en_a fast_a en enb fast fastb vout iref
+ vbn vbcn vbp vbcp vbnf vbpf

* ---------------------------------------------------------------------------
* Control buffers on vdda
* ---------------------------------------------------------------------------
* An off NMOS with vdda across it leaks about 13 nA/um at fast_hot, forty
* times a PMOS, and L does little. Every pull-down that is off in power-down
* is therefore a stack of two minimum devices, and every NMOS gate held at
* vdda in power-down is small, because gate tunnelling is about 5 nA/um2.
XMe1p  enb   en_a  vdda  vdda  sg13_lv_pmos w=1u    l=0.5u
XMe1n  enb   en_a  ne1   vss   sg13_lv_nmos w=0.15u l=0.5u
XMe1s  ne1   en_a  vss   vss   sg13_lv_nmos w=0.15u l=0.5u
XMe2p  en    enb   vdda  vdda  sg13_lv_pmos w=2u    l=0.5u
XMe2n  en    enb   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u

XMf1p  fastb fast_a vdda vdda  sg13_lv_pmos w=1u    l=0.5u
XMf1n  fastb fast_a nf1  vss   sg13_lv_nmos w=0.15u l=0.5u
XMf1s  nf1   fast_a vss  vss   sg13_lv_nmos w=0.15u l=0.5u
XMf2p  fast  fastb vdda  vdda  sg13_lv_pmos w=1u    l=0.5u
XMf2n  fast  fastb vss   vss   sg13_lv_nmos w=0.3u  l=0.13u

* ---------------------------------------------------------------------------
* Clamps to vss
* ---------------------------------------------------------------------------
* 0.5 um discharges 30 pF of load in about 1 us
XMcvo  vout  enb   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u
XMcir  iref  enb   vss   vss   sg13_lv_nmos w=0.15u l=0.13u
XMcbn  vbn   enb   vss   vss   sg13_lv_nmos w=0.15u l=0.13u
XMccn  vbcn  enb   vss   vss   sg13_lv_nmos w=0.15u l=0.13u
XMcnf  vbnf  enb   vss   vss   sg13_lv_nmos w=0.15u l=0.13u

* ---------------------------------------------------------------------------
* Clamps to vdda
* ---------------------------------------------------------------------------
XMcbp  vbp   en    vdda  vdda  sg13_lv_pmos w=0.5u  l=0.13u
XMccp  vbcp  en    vdda  vdda  sg13_lv_pmos w=0.5u  l=0.13u
XMcpf  vbpf  en    vdda  vdda  sg13_lv_pmos w=0.5u  l=0.13u

.ends refbuf_park
