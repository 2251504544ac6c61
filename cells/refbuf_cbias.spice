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
XMN1 vbp  iref sn1  vss  sg13_lv_nmos w=8u    l=1u ng=4
* the full iref, so that its drop on the replica resistor is a fixed share
* of the reference VGS
XMN2 vbcp iref sn2  vss  sg13_lv_nmos w=8u    l=1u ng=4
XMN5 vbpf iref sn5  vss  sg13_lv_nmos w=8u    l=1u ng=4
XMN7 vbpl iref sn7  vss  sg13_lv_nmos w=8u    l=1u ng=4

* The PMOS lines sit at vdda in power-down. A thin-oxide NMOS leaks about
* 10 nA per um of width at fast_hot whatever its length, so a thin switch
* above the sink leaked 17 nA. The switch is thick oxide and sits under
* the sink, so it sees the whole supply, leaks picoamperes and drops 2 mV
* when on.
XSN1 sn1  en   vss  vss  sg13_hv_nmos w=8u    l=0.5u
XSN2 sn2  en   vss  vss  sg13_hv_nmos w=8u    l=0.5u
XSN5 sn5  en   vss  vss  sg13_hv_nmos w=8u    l=0.5u
XSN7 sn7  en   vss  vss  sg13_hv_nmos w=8u    l=0.5u

* ---------------------------------------------------------------------------
* PMOS lines
* ---------------------------------------------------------------------------
* three units of the folding source finger
XMP1 vbp  vbp  vdda vdda sg13_lv_pmos w=4.5u  l=4.5u ng=3
* fast-leg copy on its own diode, two units of the short fast-leg finger
XMP5 vbpf vbpf vdda vdda sg13_lv_pmos w=1u    l=1u ng=2
* Replica of the folding source, three units at its current density, so
* that vbcp sits one source VSG under pc. The cascode's VSG is smaller by
* about the source's overdrive, which leaves the source that overdrive
* plus the I*R drop on 90 um of rhigh. The drop is a fixed share of the
* reference VGS and the overdrive follows the source's VDSAT from 126 mV
* at low_current to 204 mV at high_current.
XMP2 vbcp vbcp pc   vdda sg13_lv_pmos w=4.5u  l=4.5u ng=3
XRP  vdda pc   vss  rhigh w=0.5u l=90u

* ---------------------------------------------------------------------------
* NMOS lines
* ---------------------------------------------------------------------------
* vbcn sits at the thick cascode's VGS plus the mirror's drain, within
* 0.19 V of vdda at high_current, so its source runs on a line of its own
* at low overdrive (VDSAT 130 mV where the vbp finger needs 204 mV). The
* clamp holds that line at vdda in power-down.
XMP7 vbpl vbpl vdda vdda sg13_lv_pmos w=48u   l=2u ng=24
XMCL vbpl en   vdda vdda sg13_lv_pmos w=0.5u  l=0.5u
XMP3 vbcn vbpl vdda vdda sg13_lv_pmos w=48u   l=2u ng=24
XMP4 vbnf vbp  vdda vdda sg13_lv_pmos w=3u    l=4.5u ng=2
* Replica of the thick cascode at 25 times its current density, on
* 50.5 um of rhigh. The mirror's drain then sits at the I*R drop plus the
* replica's extra overdrive, which grows with the mirror's VDSAT from
* 190 mV at low_current to 310 mV at high_current.
XMN3 vbcn vbcn nc   vss  sg13_hv_nmos w=3u    l=1u
XRN3 nc   vss  vss  rhigh w=0.5u l=50.5u
* fast-leg tail copy on its own diode, two units
XMN4 vbnf vbnf vss  vss  sg13_lv_nmos w=2u    l=1u ng=2

.ends refbuf_cbias
