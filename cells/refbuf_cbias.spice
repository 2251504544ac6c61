* ---------------------------------------------------------------------------
* refbuf_cbias.spice  wide-swing cascode bias lines
* ---------------------------------------------------------------------------
* refbuf_park clamps iref and every line in power-down, which turns off
* every branch here.

.subckt refbuf_cbias vdda vss en enb iref vbn vbcn vbp vbcp vbnf vbpf

* ---------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------
* two 1 um fingers, the unit of the tail and the sinks
XMN0 iref iref vss  vss  sg13_lv_nmos w=8u    l=1u ng=4

* The tail line is fed through a resistor, so the tail gate and its
* coupling from the tail node stay off the current source loop.
XRN  iref vbn  vss  rhigh w=0.5u l=20u

* ---------------------------------------------------------------------------
* Sinks
* ---------------------------------------------------------------------------
* One finger each at about 0.6 V of drain, like the tail at its 0.4 V, so
* DIBL moves the sinks and the tail together and the folded branch tracks.
XMN1 sn1  iref vss  vss  sg13_lv_nmos w=8u    l=1u ng=4
* two units, the full iref, so that its drop on the replica resistor is
* a fixed share of the reference VGS
XMN2 sn2  iref vss  vss  sg13_lv_nmos w=8u    l=1u ng=4
XMN5 sn5  iref vss  vss  sg13_lv_nmos w=8u    l=1u ng=4

* The PMOS lines sit at vdda in power-down, and a lone off NMOS under them
* leaks about 13 nA at fast_hot. A series switch on en stacks a second off
* device under each sink and drops under 10 mV when on.
XSN1 vbp  en   sn1  vss  sg13_lv_nmos w=2u    l=0.5u
XSN2 vbcp en   sn2  vss  sg13_lv_nmos w=2u    l=0.5u
XSN5 vbpf en   sn5  vss  sg13_lv_nmos w=2u    l=0.5u

* ---------------------------------------------------------------------------
* PMOS lines
* ---------------------------------------------------------------------------
* folding source unit, 2 um finger
XMP1 vbp  vbp  vdda vdda sg13_lv_pmos w=4u    l=10u ng=2
* fast-leg copy on its own diode
XMP5 vbpf vbpf vdda vdda sg13_lv_pmos w=4u    l=10u ng=2
* Replica of the output cascode on 115 um of rhigh, three quarters of a
* segment of the reference resistor. Its source sits I*R, about 0.38 of the
* reference VGS, under vdda, like the folding node, so the folding source
* keeps 0.17 to 0.29 V at every crossing. A long diode in strong inversion
* drifted by 0.2 V from 0 to 85 C.
XRP  vdda pc   vss  rhigh w=0.5u l=190u
XMP2 vbcp vbcp pc   vdda sg13_lv_pmos w=8u    l=2u ng=2

* ---------------------------------------------------------------------------
* NMOS lines
* ---------------------------------------------------------------------------
* L of 1 um or more on every device that holds off vdda in power-down
XMP3 vbcn vbp  vdda vdda sg13_lv_pmos w=4u    l=10u ng=2
XMP4 vbnf vbp  vdda vdda sg13_lv_pmos w=4u    l=10u ng=2
* replica of the mirror cascode on 84 um of rhigh, for about 0.2 V across
* the mirror
XMN3 vbcn vbcn nc   vss  sg13_lv_nmos w=8u    l=2u ng=2
XRN3 nc   vss  vss  rhigh w=0.5u l=160u
* fast-leg tail copy on its own diode
XMN4 vbnf vbnf vss  vss  sg13_lv_nmos w=2u    l=1u ng=2

.ends refbuf_cbias
