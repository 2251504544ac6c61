* ---------------------------------------------------------------------------
* refbuf_ota.spice  folded-cascode OTA with fast-charge leg
* ---------------------------------------------------------------------------

.subckt refbuf_ota vdda vss en enb vp vn vout vbn vbcn vbp vbcp vbnf vbpf
+ fast fastb

* ---------------------------------------------------------------------------
* Input pair
* ---------------------------------------------------------------------------
* 384 um2 of gate each for matching and flicker noise, W/L of 96 keeps it
* in weak inversion. 2 um long, because the drain conductance of a 1 um
* pair set the folding node's resistance at 85 C.
XM1   fold1 vp   tail  vss  sg13_lv_nmos w=192u l=2u ng=24
XM2   fold2 vn   tail  vss  sg13_lv_nmos w=192u l=2u ng=24

* ---------------------------------------------------------------------------
* Tail
* ---------------------------------------------------------------------------
* 56 units of the 2 um reference finger, 8.4 uA at tt. Less than a folding
* source gives, so the folding node holds while one input device takes the
* whole tail.
XMT   tail  vbn  vss   vss  sg13_lv_nmos w=112u l=1u ng=56
* Fast leg at half of the normal currents. When it turns off, every inner
* node steps and VOUT moves by about 1 mV, half of what a full second leg
* gave in the schematic. Fewer fingers than half the main tail because vbnf
* is set at a higher current density (its diode sees a sink current, not
* iref).
XMTF  tail  gtf  vss   vss  sg13_lv_nmos w=12u l=1u ng=12

* ---------------------------------------------------------------------------
* Folding sources
* ---------------------------------------------------------------------------
* 40 units of the 1.5 um by 4.5 um vbp finger, tail/2 plus a 5.3 uA branch
* at tt, so each source gives more than the whole tail at every crossing
* (branch share 51 % or more). With less, the folding node fell onto its
* clamp while one input device took the whole tail, and at the end of the
* wake-up slew VOUT rose 2 mV over its final value and settled after READY
* at slow_cold (extracted core wake deck). Long, because a source's flicker current goes as I/L^2, and
* wide for a VDSAT that leaves the cascode 50 mV at high_current with the
* fast leg on.
* Not longer, because their gate load on vbp sets how fast the line comes
* up at enable, and 10 um sources let the tail run ahead of them.
XMF1  fold1 vbp  vdda  vdda sg13_lv_pmos w=60u l=4.5u ng=40
XMF2  fold2 vbp  vdda  vdda sg13_lv_pmos w=60u l=4.5u ng=40
* 10 short units of the vbpf finger, enough to keep the sources above the
* whole tail with the fast leg on. More only adds branch current, which
* takes gain with the leg on. Their noise does not count, and a small gate
* load lets gpf come down before the fast tail is on.
XMFF1 fold1 gpf  vdda  vdda sg13_lv_pmos w=5u l=1u ng=10
XMFF2 fold2 gpf  vdda  vdda sg13_lv_pmos w=5u l=1u ng=10

* ---------------------------------------------------------------------------
* PMOS cascodes
* ---------------------------------------------------------------------------
* 12 units of 4 um, W/L of 24 for a low VDSAT at high_current. 2.5 um long
* gained 0.8 dB but took 4 degrees of phase margin at 5 pF.
XMC1  mir   vbcp fold1 vdda sg13_lv_pmos w=48u l=2u ng=12
XMC2  vout  vbcp fold2 vdda sg13_lv_pmos w=48u l=2u ng=12

* ---------------------------------------------------------------------------
* Slew clamps
* ---------------------------------------------------------------------------
* If the tail takes more than a folding source gives, as the bias lines come
* up or the pair slews, the folding node falls onto the tail. The input
* device then leaves saturation, and the change of its gate charge pulls
* the 1 MOhm vmid node, so VOUT overshoots. Each clamp holds its folding
* node at about vbp - 0.35 V and is off in normal operation. Its drain is
* on en, not vdda, and its gate on gcl, which follows vbp when enabled and
* sits at vss in power-down. With the gate on vbp, as vbp sits at vdda in
* power-down, the two clamps drew 8.6 nA of gate current at fast_hot.
XCL1  en    gcl  fold1 vss  sg13_lv_nmos w=3u  l=0.3u
XCL2  en    gcl  fold2 vss  sg13_lv_nmos w=3u  l=0.3u
XSC1  gcl   enb  vbp  vdda sg13_lv_pmos w=0.5u l=1u
XSC2  gcl   enb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* ---------------------------------------------------------------------------
* NMOS mirror, cascoded on the output side
* ---------------------------------------------------------------------------
* Thick-oxide cascode. A thin-oxide NMOS reaches a gm/gds of only 30 to 40
* at any length, which held the gain to 52 dB at high_current. The thick
* device gives 100 to 150 at 1 um. 64 units of 6 um, because its threshold
* plus the mirror's drain must leave room for the vbcn source at 1.08 V.
XMN2  vout  vbcn src2  vss  sg13_hv_nmos w=384u l=1u ng=64
* The diode side has no cascode, because at high_current a cascode there
* and the mirror under it cannot both keep 50 mV of margin. The unequal
* drains leave the OTA an offset of -1.3 to +1.5 mV over the corners,
* inside the output error rows. W/L of 5 keeps VDSAT with the
* fast leg on under 200 mV at high_current. 5 um long, because 7 um put
* the mirror pole inside the phase margin row at 5 pF and 4 um raised the
* flicker noise by half.
XMM1  mir   mir  vss   vss  sg13_lv_nmos w=25u l=5u ng=10
XMM2  src2  mir  vss   vss  sg13_lv_nmos w=25u l=5u ng=10

* ---------------------------------------------------------------------------
* Fast-leg share of the PMOS cascode line
* ---------------------------------------------------------------------------
* The fast leg nearly doubles the cascode current and raises its VSG, which
* takes 30 mV off the folding sources. A sixth of the vbcp diode's current
* joins it while the leg is on, so the line follows. The thick-oxide switch
* leaks picoamperes in power-down, where a thin-oxide NMOS leaks 10 nA per
* um at fast_hot.
XMRP  vbcp  vbnf  srp  vss  sg13_lv_nmos w=0.5u l=2u
XSRP  srp   fast  vss  vss  sg13_hv_nmos w=1u   l=0.5u
XKR   srp   en    vdda vdda sg13_lv_pmos w=0.15u l=0.5u

* ---------------------------------------------------------------------------
* Fast-leg gate switches
* ---------------------------------------------------------------------------
XSN1  vbnf  fast  gtf  vss  sg13_lv_nmos w=0.5u l=0.13u
XSN2  gtf   fastb vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XSP1  vbpf  fastb gpf  vdda sg13_lv_pmos w=0.5u l=0.13u
XSP2  gpf   fast  vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* ---------------------------------------------------------------------------
* Power-down clamps
* ---------------------------------------------------------------------------
* Inner nodes go to vss in power-down so that every one has a DC path to a
* rail. Minimum size keeps their gate leakage and the load on the folding
* nodes small.
XKT   tail  enb  vss   vss  sg13_lv_nmos w=0.15u l=0.13u
XKF1  fold1 enb  vss   vss  sg13_lv_nmos w=0.15u l=0.13u
XKF2  fold2 enb  vss   vss  sg13_lv_nmos w=0.15u l=0.13u
* twice the minimum, because with the minimum clamp the first operating
* point of the wake run at high_current (WAKE_CYCLES = 15) did not converge
XKM   mir   enb  vss   vss  sg13_lv_nmos w=0.3u  l=0.13u
XKS2  src2  enb  vss   vss  sg13_lv_nmos w=0.15u l=0.13u

.ends refbuf_ota
