* ---------------------------------------------------------------------------
* refbuf_div.spice  rhigh mid-supply divider with vmid filter
* ---------------------------------------------------------------------------
.subckt refbuf_div vdda vss en enb vmid

* supply switch
* 20 um keeps the on-resistance near 400 Ohm, so the 2.4 uA of the legs pull
* vmid low by about 0.5 mV. 0.5 um and the width hold its fast_hot leakage
* near 5 nA, because the larger OTA leaves little of the power-down budget.
XMsw   top   enb  vdda  vdda  sg13_lv_pmos w=20u l=0.5u ng=4

* Power-down pulls top to vss, which takes vmid down through the upper half
* at once. Without it a power-down of a few us left the filter charged, and
* the next wake-up started from a residue that was still 1.3 mV out at
* slow_cold when READY rose. 0.5 um keeps its leakage off top when enabled
* small, and top is fed by the switch then.
XMpd   top   enb  vss   vss   sg13_lv_nmos w=0.3u l=0.5u

* upper leg, 4 x 206 um of 4.8 um rhigh = 0.24 MOhm, 3960 um2 of body. The
* 0.12 MOhm at vmid sets the filter's time constant, under 2 us at every
* corner, so that the lift of vmid at the end of a late slew has decayed
* when READY rises.
XRu1   top   nu1  vss  rhigh w=4.8u l=206u
XRu2   nu1   nu2  vss  rhigh w=4.8u l=206u
XRu3   nu2   nu3  vss  rhigh w=4.8u l=206u
XRu4   nu3   vmid vss  rhigh w=4.8u l=206u

* lower leg, same segments; it also parks vmid at vss in power-down
XRl1   vmid  nl1  vss  rhigh w=4.8u l=206u
XRl2   nl1   nl2  vss  rhigh w=4.8u l=206u
XRl3   nl2   nl3  vss  rhigh w=4.8u l=206u
XRl4   nl3   vss  vss  rhigh w=4.8u l=206u

* ---------------------------------------------------------------------------
* vmid filter and precharge
* ---------------------------------------------------------------------------
* 10.6 pF of MIM, 9.6 pF at the bcs corner, keeps kT/C at vmid to 23 uV at
* 85 C, inside the divider's 25 uV share of the wideband noise.
*
* The upper half hangs from top, not from vdda. In power-down top, vmid and
* both halves sit at vss. When the switch closes, the halves divide the step
* on top and vmid lands near half of VDDA within nanoseconds, with no timer.
* The body capacitance of the legs, the OTA gates and the wiring take charge
* from vmid, and the input pair's gate charge lifts it at the end of the
* slew. The upper half is larger by 0.54 pF, which lands vmid 4 to 12 mV low
* over the corners, so that the lift at slow_cold with 30 pF, the longest
* slew, stays inside the band. What is left, with the divider's own
* mismatch, decays with 0.08 to 0.16 MOhm times the filter, 0.8 to 1.9 us,
* and is inside the 0.1 % band before READY with WAKE_CYCLES = 0.
*
* Three other precharges were weighed. A lower half charged to VDDA and
* joined at enable needs a switch on vmid, which has 0.54 V of drive at
* slow_cold, and its resistance in series with the half lets its noise
* through inside the loop bandwidth. Parallel segments need switches from
* the inner nodes to vmid, also at mid-supply, and their resistance enters
* the ratio at first order. A separate low-impedance source does not know
* the divider's own ratio and needs a timer that these ports do not give.
XCu    vmid  top  cap_cmim w=58u l=64.2u
XCl    vmid  vss  cap_cmim w=58u l=58u

.ends refbuf_div
