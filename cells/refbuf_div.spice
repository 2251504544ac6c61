* ---------------------------------------------------------------------------
* refbuf_div.spice  rhigh mid-supply divider with vmid filter
* ---------------------------------------------------------------------------
.subckt refbuf_div vdda vss en enb vmid

* supply switch
* 40 um keeps the on-resistance near 200 Ohm, so the 1.2 uA of the legs pull
* vmid low by 0.09 to 0.19 mV. 0.5 um holds its fast_hot leakage near 9 nA.
XMsw   top   enb  vdda  vdda  sg13_lv_pmos w=40u l=0.5u ng=8

* upper leg, 4 x 206 um of 2.4 um rhigh = 0.48 MOhm, 1980 um2 of body
XRu1   top   nu1  vss  rhigh w=2.4u l=206u
XRu2   nu1   nu2  vss  rhigh w=2.4u l=206u
XRu3   nu2   nu3  vss  rhigh w=2.4u l=206u
XRu4   nu3   vmid vss  rhigh w=2.4u l=206u

* lower leg, same segments; it also parks vmid at vss in power-down
XRl1   vmid  nl1  vss  rhigh w=2.4u l=206u
XRl2   nl1   nl2  vss  rhigh w=2.4u l=206u
XRl3   nl2   nl3  vss  rhigh w=2.4u l=206u
XRl4   nl3   vss  vss  rhigh w=2.4u l=206u

* ---------------------------------------------------------------------------
* vmid filter and precharge
* ---------------------------------------------------------------------------
* 10.4 pF of MIM keeps kT/C at vmid to 23 uV at 85 C at the bcs corner.
*
* The upper half hangs from top, not from vdda. In power-down top, vmid and
* both halves sit at vss. When the switch closes, the halves divide the step
* on top and vmid lands at half of VDDA within nanoseconds, with no timing and
* no node held at a rail in power-down. The upper half is 0.26 pF larger
* than the lower one because the body capacitance of the legs, the OTA gates
* and the wiring take that much charge from vmid. The landing error left by
* the MIM corners (-4.9 to -0.9 mV) and by the divider's own mismatch (sigma
* 0.46 mV) then decays with 0.16 to 0.32 MOhm times the filter.
*
* Precharges tried on paper and dropped: a lower half charged to VDDA and
* joined at enable needs a switch at vmid, which has 0.54 V of drive at
* slow_cold and whose resistance in series with the half lets its noise
* through inside the loop bandwidth; parallel segments need switches from
* the inner nodes to vmid, also at mid-supply, whose resistance enters the
* ratio at first order; a separate low-impedance source does not know the
* divider's own ratio and needs a timer that these ports do not give.
XCu    vmid  top  cap_cmim w=58u l=61u
XCl    vmid  vss  cap_cmim w=58u l=58u

.ends refbuf_div
