* ---------------------------------------------------------------------------
* refbuf_cbias.spice  wide-swing cascode bias lines
* ---------------------------------------------------------------------------
* refbuf_park clamps iref and every line in power-down, which turns off
* every branch here.

.subckt refbuf_cbias vdda vss en enb iref vbn vbcn vbp vbcp vbnf vbpf

* ---------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------
* four 2 um fingers, the unit of the tail and the sinks. Its mismatch sets
* the tail current, and with it the bandwidth.
XMN0 iref iref vss  vss  sg13_lv_nmos w=8u    l=1u ng=4

* The tail line is fed through a resistor, so the tail gate and its
* coupling from the tail node stay off the current source loop.
XRN  iref vbn  vss  rhigh w=0.5u l=20u

* ---------------------------------------------------------------------------
* Sinks
* ---------------------------------------------------------------------------
* Four units each at about 0.6 V of drain, like the tail at its 0.4 V, so
* DIBL moves the sinks and the tail together and the folded branch tracks.
XMN1 sn1  iref vss  vss  sg13_lv_nmos w=8u    l=1u ng=4
* the full iref, so that its drop on the replica resistor is a fixed share
* of the reference VGS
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
* two units of the folding source finger
XMP1 vbp  vbp  vdda vdda sg13_lv_pmos w=2u    l=4.5u ng=2
* fast-leg copy on its own diode, two units of the short fast-leg finger
XMP5 vbpf vbpf vdda vdda sg13_lv_pmos w=1u    l=1u ng=2
* Replica of the output cascode, two units of its finger, on 190 um of
* rhigh. Its source sits I*R under vdda, like the folding node, which
* leaves the long folding sources 50 mV or more over VDSAT at every corner.
* A long diode in strong inversion drifted by 0.2 V from 0 to 85 C.
XRP  vdda pc   vss  rhigh w=0.5u l=190u
XMP2 vbcp vbcp pc   vdda sg13_lv_pmos w=8u    l=2u ng=2

* ---------------------------------------------------------------------------
* NMOS lines
* ---------------------------------------------------------------------------
* L of 1 um or more on every device that holds off vdda in power-down
XMP3 vbcn vbp  vdda vdda sg13_lv_pmos w=2u    l=4.5u ng=2
XMP4 vbnf vbp  vdda vdda sg13_lv_pmos w=2u    l=4.5u ng=2
* Replica of the mirror cascode, two units of its finger, on 160 um of
* rhigh. The drop sets the output-side mirror drain between the mirror's
* VDSAT with the fast leg on and what the cascode needs at 0.54 V out.
XMN3 vbcn vbcn nc   vss  sg13_lv_nmos w=8u    l=2u ng=2
XRN3 nc   vss  vss  rhigh w=0.5u l=160u
* fast-leg tail copy on its own diode, two units
XMN4 vbnf vbnf vss  vss  sg13_lv_nmos w=2u    l=1u ng=2

.ends refbuf_cbias
