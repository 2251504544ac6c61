* ---------------------------------------------------------------------------
* refbuf_ota.spice  folded-cascode OTA with fast-charge leg
* ---------------------------------------------------------------------------

.subckt refbuf_ota vdda vss en enb vp vn vout vbn vbcn vbp vbcp vbnf vbpf
+ fast fastb

* ---------------------------------------------------------------------------
* Input pair
* ---------------------------------------------------------------------------
* 192 um2 of gate each for matching and flicker noise, W/L of 192 keeps it
* in weak inversion
XM1   fold1 vp   tail  vss  sg13_lv_nmos w=192u l=1u ng=24
XM2   fold2 vn   tail  vss  sg13_lv_nmos w=192u l=1u ng=24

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
* 27 units of the 1 um by 4.5 um vbp finger, tail/2 plus a 5.6 uA branch at
* tt, so the branch keeps 51 % or more of the source at every corner. Long
* and in strong inversion, because a source's flicker current goes as I/L^2.
* Not longer, because their gate load on vbp sets how fast the line comes
* up at enable, and 10 um sources let the tail run ahead of them.
XMF1  fold1 vbp  vdda  vdda sg13_lv_pmos w=27u l=4.5u ng=27
XMF2  fold2 vbp  vdda  vdda sg13_lv_pmos w=27u l=4.5u ng=27
* 14 short units of the vbpf finger, about half the source. Their noise
* does not count, and a small gate load lets gpf come down before the fast
* tail is on.
XMFF1 fold1 gpf  vdda  vdda sg13_lv_pmos w=7u l=1u ng=14
XMFF2 fold2 gpf  vdda  vdda sg13_lv_pmos w=7u l=1u ng=14

* ---------------------------------------------------------------------------
* PMOS cascodes
* ---------------------------------------------------------------------------
* 8 units of the vbcp finger. 2 um long, because at hot crossings this side
* sets the output resistance.
XMC1  mir   vbcp fold1 vdda sg13_lv_pmos w=32u l=2u ng=8
XMC2  vout  vbcp fold2 vdda sg13_lv_pmos w=32u l=2u ng=8

* ---------------------------------------------------------------------------
* Slew clamps
* ---------------------------------------------------------------------------
* If the tail takes more than a folding source gives, as the bias lines come
* up or the pair slews, the folding node falls onto the tail. The input
* device then leaves saturation, and the change of its gate charge pulls
* the 1 MOhm vmid node, so VOUT overshoots. Each clamp holds its folding
* node at about vbp - 0.35 V and is off in normal operation. Its drain is
* on en, not vdda, because vbp sits at vdda in power-down.
XCL1  en    vbp  fold1 vss  sg13_lv_nmos w=3u  l=0.3u
XCL2  en    vbp  fold2 vss  sg13_lv_nmos w=3u  l=0.3u

* ---------------------------------------------------------------------------
* NMOS mirror, cascoded on the output side
* ---------------------------------------------------------------------------
* 8 units of the vbcn finger, 2 um long, because NMOS output resistance is
* poor in weak inversion
XMN2  vout  vbcn src2  vss  sg13_lv_nmos w=32u l=2u ng=8
* The diode side has no cascode. At low_current the threshold is too low
* for a cascode and the mirror under it both to stay 50 mV into
* saturation, and the long mirror keeps the error from the unequal drains
* small. 10 um long at a low gm/ID for flicker noise, and wide enough that
* VDSAT with the fast leg on stays inside the window that vbcn sets.
XMM1  mir   mir  vss   vss  sg13_lv_nmos w=7.5u l=10u ng=3
XMM2  src2  mir  vss   vss  sg13_lv_nmos w=7.5u l=10u ng=3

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
