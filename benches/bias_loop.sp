refbuf_ibias local loop gain by a Tian probe
* ---------------------------------------------------------------------------
* bias_loop.sp  phase margin of the current source loop
* ---------------------------------------------------------------------------
.param vdd=1.2

* ---------------------------------------------------------------------------
* Supply, controls and load
* ---------------------------------------------------------------------------
Vdda     vdda    0  {vdd}
Ven      ensrc   0  {vdd}
Venb     enbsrc  0  0
Ren      ensrc   en   1k
Renb     enbsrc  enb  1k
Xdut     vdda 0 en enb out bias_ok n1 ng refbuf_ibias
Vsense   out     iref 0
Xload    vdda 0 en enb iref vbn vbcn vbp vbcp vbnf vbpf refbuf_cbias
Cok      bias_ok 0  10f

* Tian probe between the loop's drain node and the follower gate
Vprobe   n1 ng  dc 0 ac 0
Iprobe   0  n1  dc 0 ac 0

* Running state for the operating point. The operating point can also
* settle at zero current, so it is checked against a transient below.
.nodeset v(n1)=0.75 v(ng)=0.75 v(xdut.vr)=0.47 v(xdut.rm)=0.23
.nodeset v(xdut.pg)={vdd-0.4} v(xdut.st)={vdd} v(xdut.sd)={vdd} v(xdut.x)=0.75 v(xdut.d2)={vdd-0.4} v(xdut.fd)=0

.control
set num_threads=1

* reference current from a transient
save i(vsense)
tran 5n 30u 0 100n
meas tran itran avg i(vsense) from=25u to=30u

* voltage injection, then current injection
op
let iop = i(vsense)
save v(n1) i(vprobe)
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 100 1g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 100 1g

* loop gain, returned ratio of the inverting loop
let vv = ac1.v(n1)
let iv = ac1.i(vprobe)
let vi = ac2.v(n1)
let ii = ac2.i(vprobe)
let gain = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
let gaindb = db(gain)
let phase = 180/pi*cph(gain)
meas ac ugb when gaindb=0 fall=1
meas ac phaseugb find phase at=ugb

* printed only for the running operating point
if (abs(op1.iop/tran1.itran - 1) < 0.02) & (tran1.itran > 1e-8)
  let pm = 180 + phaseugb
  let ugbkhz = ugb/1e3
  echo "pm_deg = $&pm"
  echo "ugb_khz = $&ugbkhz"
end
.endc
.end
