refbuf_ibias bias_ok trip points on a slow supply ramp
* ---------------------------------------------------------------------------
* biasok.sp  bias_ok trip current, rising and falling
* ---------------------------------------------------------------------------
.param vdd=1.2

* ---------------------------------------------------------------------------
* Supply ramp and controls
* ---------------------------------------------------------------------------
* The bias current is moved by the supply itself. VDDA ramps up in 200 us,
* holds for 100 us and ramps down in 200 us. The loop settles in about 1 us,
* so the current follows the headroom quasi-statically through the trip.
Vdda     vdda    0  pwl(0 0 200u {vdd} 300u {vdd} 500u 0)
Ren      vdda    en   1k
Renb     0       enb  1k

* ---------------------------------------------------------------------------
* Block, cbias load and one flop input
* ---------------------------------------------------------------------------
Xdut     vdda 0 en enb out bias_ok n1 n1 refbuf_ibias
Vsense   out     iref 0
Xload    vdda 0 en enb iref vbn vbcn vbp vbcp vbnf vbpf refbuf_cbias
Cok      bias_ok 0  10f

.control
set num_threads=1
save i(vsense) v(bias_ok) v(vdda)
tran 10n 500u 0 200n

* normal current in the hold
meas tran inormal avg i(vsense) from=250u to=300u

* bias_ok against half of its own supply, above 0.3 V of VDDA
let okdiff = v(bias_ok) - 0.5*v(vdda)
meas tran tlow  when v(vdda)=0.3 rise=1
meas tran thigh when v(vdda)=0.3 fall=1
meas tran trise when okdiff=0 rise=last from=tlow to=250u
meas tran tfall when okdiff=0 fall=1 from=250u to=thigh
meas tran irise find i(vsense) at=trise
meas tran ifall find i(vsense) at=tfall
meas tran vrise find v(vdda) at=trise
meas tran vfall find v(vdda) at=tfall

if inormal > 1e-8
  let riseratio = irise/inormal
  let fallratio = ifall/inormal
  echo "trip_rise_ratio = $&riseratio"
  echo "trip_fall_ratio = $&fallratio"
end
.endc
.end
