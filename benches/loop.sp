refbuf loop gain and phase margin by double injection
* ---------------------------------------------------------------------------
* loop.sp  loop gain of the core in unity-gain feedback
* ---------------------------------------------------------------------------
.include $ROOT/cells/refbuf_div.spice
.include $ROOT/cells/refbuf_ibias.spice
.include $ROOT/cells/refbuf_cbias.spice
.include $ROOT/cells/refbuf_ota.spice
.include $ROOT/cells/refbuf_park.spice
.include $ROOT/cells/refbuf_core.spice

.param cload=20p
.param fast=0

* ---------------------------------------------------------------------------
* Supply, drive and load
* ---------------------------------------------------------------------------
Vdda   vdda    0  {vdd}
Vena   ena_s   0  dc {vddd}
Vfast  fast_s  0  dc {fast*vddd}
Rena   ena_s   en_a    1k
Rfast  fast_s  fast_a  1k
Cok    bias_ok 0  5f
Cena   en_a    0  20f
Cfast  fast_a  0  20f

Xdut   vdda 0 en_a fast_a vout vfb bias_ok refbuf_loop

* The probe source keeps the feedback closed at DC. Its current source
* injects at the OTA side of the break.
Vprobe vout vfb dc 0 ac 0
Iprobe 0    vfb dc 0 ac 0
Cload  vout 0  {cload}

* Steer the operating point away from the zero-current state of the
* self-biased source, which a failed op would otherwise leave in place.
.nodeset v(vout)={vdd/2} v(vfb)={vdd/2} v(xdut.vmid)={vdd/2}
.nodeset v(xdut.iref)=0.25 v(xdut.vbp)={vdd-0.38}

.control
set num_threads=1
save vout vfb vprobe#branch vdda#branch

* ---------------------------------------------------------------------------
* Operating point check
* ---------------------------------------------------------------------------
op
let idda = -i(vdda)
let alive = idda gt 5e-6
if alive = 0
  echo "loop: core draws $&idda A, the bias is off, no figures"
end

* ---------------------------------------------------------------------------
* Two injections
* ---------------------------------------------------------------------------
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 1 1g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1 1g

* Middlebrook combination of the voltage and current return ratios
let tv = -ac1.v(vout)/ac1.v(vfb)
let iret = -i(vprobe)
let ti = iret/(1 - iret)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let freq = real(frequency)

* Bode data for the datasheet plot
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop.dat tdb tph

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* The crossing is found by hand, so a loop that never reaches 0 dB prints
* no ugb or pm rather than a stale value.
let npoints = length(tdb)
let k = 1
let found = 0
while k < npoints
  if tdb[k] < 0
    if tdb[k-1] >= 0
      let found = 1
      break
    end
  end
  let k = k + 1
end

if op1.alive
  let gain_db = tdb[0]
  echo "gain_db = $&gain_db"
  if found
    let frac = tdb[k-1]/(tdb[k-1] - tdb[k])
    let fu = freq[k-1]*(freq[k]/freq[k-1])^frac
    let phu = tph[k-1] + frac*(tph[k] - tph[k-1])
    let ugb_khz = fu/1e3
    let pm_deg = 180 + phu
    echo "ugb_khz = $&ugb_khz"
    echo "pm_deg = $&pm_deg"
  end
end
.endc
.end
