* ---------------------------------------------------------------------------
* refbuf_ibias.spice  threshold-referenced bias current source
* ---------------------------------------------------------------------------
.subckt refbuf_ibias vdda vss en enb iref bias_ok n1 ng

* n1 and ng are joined outside the block. Bringing them out lets the loop
* bench break the local loop with a probe between them.

* ---------------------------------------------------------------------------
* VGS/R loop
* ---------------------------------------------------------------------------
* reference device, 0.46 V at 0.47 uA and tt; narrow and long, so it sits
* in moderate inversion where its slope cancels most of rhigh's
XM1    n1    vr    vss   vss   sg13_lv_nmos w=0.4u l=10u

* follower, wide for weak inversion to leave headroom for XP1 at 1.08 V
XM2    d2    ng    vr    vss   sg13_lv_nmos w=10u  l=1u

* XM2 leaks about 60 nA at fast_hot with its gate at vss, so its drain is
* cut from pg in power-down and parked at vss. XPS drops under 5 mV when on.
XPS    d2    enb   pg    vdda  sg13_lv_pmos w=8u    l=0.5u ng=2
XND2   d2    enb   vss   vss   sg13_lv_nmos w=0.15u l=0.5u

* 2 x 153 um of 0.5 um rhigh, about 1 MOhm
XR1a   vr    rm    vss   rhigh w=0.5u l=153u
XR1b   rm    vss   vss   rhigh w=0.5u l=153u

* PMOS mirror deep in weak inversion, so pg stays high enough for XM2 at
* 1.08 V. With W/L of 2.5 the follower was left 6 mV of drain at ss, 85 C
* and bcs, where the reference VGS reaches 0.62 V, and the local loop lost
* its gain.
XP1    n1    pg    vdda  vdda  sg13_lv_pmos w=40u  l=4u ng=4
XP2    pg    pg    vdda  vdda  sg13_lv_pmos w=40u  l=4u ng=4

* local loop dominant pole, about 1 pF of gate
XMC    vss   n1    vss   vss   sg13_lv_nmos w=8u   l=8u

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------
* unit copy into the cbias diode
XP3    iref  pg    vdda  vdda  sg13_lv_pmos w=40u  l=4u ng=4

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* XPW isolates the injector in power-down.
XPW    sd    enb   vdda  vdda  sg13_lv_pmos w=1u   l=0.5u
XPI    n1    st    sd    vdda  sg13_lv_pmos w=1u   l=0.5u

* Sense. At zero current pg is at vdda and the two-device stack pulls st
* towards n1, which turns the injector on. Once the loop runs, pg - n1 is
* below the stack's two thresholds and XPT holds st at vdda. At ff, 85 C
* and 1.32 V the stack still passes about 80 nA into n1, so both devices
* are narrow, and XND is long. XNT is short because its gate sits at vdda
* in power-down, where gate tunnelling is about 4 nA/um2 at fast_hot.
XPT    st    pg    vdda  vdda  sg13_lv_pmos w=16u  l=4u ng=2
XNT    st    pg    x     vss   sg13_lv_nmos w=0.15u l=1u
XND    x     x     n1    vss   sg13_lv_nmos w=0.15u l=10u

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
XPD1   pg    en    vdda  vdda  sg13_lv_pmos w=0.3u l=0.5u
XND1   n1    enb   vss   vss   sg13_lv_nmos w=0.15u l=0.5u

* ---------------------------------------------------------------------------
* bias_ok
* ---------------------------------------------------------------------------
* XMF compares vr, which is I*R, with its own VGS at the 0.3 I that XP4
* sources. The trip then follows VGS/R like the final current, near 0.57
* of it at 85 C and 0.8 at 0 C.
XP4    fd    pg    vdda  vdda  sg13_lv_pmos w=12u  l=4u ng=2
XMF    fd    vr    vss   vss   sg13_lv_nmos w=0.3u l=10u

* fd high in power-down and at zero current, where XP4 is off too
XPD2   fd    en    vdda  vdda  sg13_lv_pmos w=0.3u l=0.5u
XPF    fd    st    vdda  vdda  sg13_lv_pmos w=0.3u l=0.5u

* One inverter only. An inverter chain leaves an NMOS holding off vdda in
* power-down, and each leaks about 5 nA at fast_hot whatever its size.
* fd itself swings rail to rail. XI1P is long to limit current on the slow
* edge, and XI1N is small against gate tunnelling with fd high.
XI1P   bias_ok fd  vdda  vdda  sg13_lv_pmos w=0.3u  l=1u
XI1N   bias_ok fd  vss   vss   sg13_lv_nmos w=0.15u l=0.5u

.ends refbuf_ibias
