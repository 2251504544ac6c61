refbuf_ibias start-up from presets and on a supply ramp
* ---------------------------------------------------------------------------
* startup.sp  current source start-up from presets and supply ramp
* ---------------------------------------------------------------------------
.param vdd=1.2

* gmin and abstol are ten times their defaults. With the cascode bias
* generator extracted, the operating point with the presets did not
* converge at slow_cold, and ngspice's fallback started both preset
* instances already running, so they printed a start-up of 0 us.
.options gmin=1e-11 abstol=1e-11

* ---------------------------------------------------------------------------
* Supplies and controls
* ---------------------------------------------------------------------------
* The preset instances are enabled from t = 0, so their .ic presets are the
* state that the loop starts from. The parked instance is enabled at 200 ns,
* after the power-down devices have taken pg to vdda and n1 to vss.
Vdda      vdda    0  {vdd}
Vramp     vramp   0  pwl(0 0 1m {vdd})
Ven       ensrc   0  pwl(0 0 200n 0 202n {vdd})
Venb      enbsrc  0  pwl(0 {vdd} 200n {vdd} 202n 0)

* ---------------------------------------------------------------------------
* Inner nodes preset to ground
* ---------------------------------------------------------------------------
Rengnd    vdda    engnd   1k
Renbgnd   0       enbgnd  1k
Xgnd      vdda 0 engnd enbgnd outgnd okgnd n1gnd n1gnd refbuf_ibias
Vsensegnd outgnd  irefgnd 0
Xloadgnd  vdda 0 engnd enbgnd irefgnd vbngnd vbcngnd vbpgnd vbcpgnd vbnfgnd vbpfgnd refbuf_cbias
Cokgnd    okgnd   0  10f
.ic v(n1gnd)=0 v(xgnd.vr)=0 v(xgnd.rm)=0 v(xgnd.pg)=0 v(xgnd.st)=0 v(xgnd.sd)=0 v(xgnd.x)=0 v(xgnd.d2)=0

* ---------------------------------------------------------------------------
* Inner nodes preset to supply
* ---------------------------------------------------------------------------
Renvdd    vdda    envdd   1k
Renbvdd   0       enbvdd  1k
Xvdd      vdda 0 envdd enbvdd outvdd okvdd n1vdd n1vdd refbuf_ibias
Vsensevdd outvdd  irefvdd 0
Xloadvdd  vdda 0 envdd enbvdd irefvdd vbnvdd vbcnvdd vbpvdd vbcpvdd vbnfvdd vbpfvdd refbuf_cbias
Cokvdd    okvdd   0  10f
.ic v(n1vdd)={vdd} v(xvdd.vr)={vdd} v(xvdd.rm)={vdd} v(xvdd.pg)={vdd} v(xvdd.st)={vdd} v(xvdd.sd)={vdd} v(xvdd.x)={vdd} v(xvdd.d2)={vdd}

* ---------------------------------------------------------------------------
* Parked by power-down, then enabled
* ---------------------------------------------------------------------------
Renpark   ensrc   enpark  1k
Renbpark  enbsrc  enbpark 1k
Xpark     vdda 0 enpark enbpark outpark okpark n1park n1park refbuf_ibias
Vsensepark outpark irefpark 0
Xloadpark vdda 0 enpark enbpark irefpark vbnpark vbcnpark vbppark vbcppark vbnfpark vbpfpark refbuf_cbias
Cokpark   okpark  0  10f

* ---------------------------------------------------------------------------
* Enabled through a 1 ms supply ramp
* ---------------------------------------------------------------------------
Renramp   vramp   enramp  1k
Renbramp  0       enbramp 1k
Xramp     vramp 0 enramp enbramp outramp okramp n1ramp n1ramp refbuf_ibias
Vsenseramp outramp ireframp 0
Xloadramp vramp 0 enramp enbramp ireframp vbnramp vbcnramp vbpramp vbcpramp vbnframp vbpframp refbuf_cbias
Cokramp   okramp  0  10f

.control
set num_threads=1
save i(vsensegnd) i(vsensevdd) i(vsensepark) i(vsenseramp)
let edge = 201n

* presets, fine steps
tran 1n 30u 0 10n
meas tran finalgnd avg i(vsensegnd) from=25u to=30u
meas tran finalvdd avg i(vsensevdd) from=25u to=30u
meas tran finalpark avg i(vsensepark) from=25u to=30u
let runend = vecmax(time)

* last time outside 0.9 to 1.1 of final
let outgnd = abs(i(vsensegnd) - finalgnd) gt 0.1*abs(finalgnd)
let outvdd = abs(i(vsensevdd) - finalvdd) gt 0.1*abs(finalvdd)
let outpark = abs(i(vsensepark) - finalpark) gt 0.1*abs(finalpark)
let tgnd = vecmax(time*outgnd)
let tvdd = vecmax(time*outvdd)
let tpark = vecmax(time*outpark)

* supply ramp, and the normal current of each enabled instance
tran 10n 1.1m 0 1u
meas tran inormal avg i(vsensegnd) from=1.0m to=1.1m
meas tran inormvdd avg i(vsensevdd) from=1.0m to=1.1m
meas tran inormpark avg i(vsensepark) from=1.0m to=1.1m
meas tran iendramp avg i(vsenseramp) from=1.05m to=1.1m

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* A run whose current is still under 50 nA at its end has not left the
* zero-current state, and it is given the length of the run after its
* enable as its start time. A run that did start but disagrees with the
* normal current of its own instance prints nothing. Each instance is
* compared with itself because mismatch samples draw every instance apart.
* The presets are enabled at t = 0.
let stuck = 50n
let ibias = inormal*1e6
echo "ibias_ua = $&ibias"

if tran1.finalgnd < stuck
  let gndus = tran1.runend*1e6
  echo "gnd_us = $&gndus"
else
  if abs(tran1.finalgnd/inormal - 1) < 0.01
    let gndus = tran1.tgnd*1e6
    echo "gnd_us = $&gndus"
  end
end

if tran1.finalvdd < stuck
  let vddus = tran1.runend*1e6
  echo "vdd_us = $&vddus"
else
  if abs(tran1.finalvdd/inormvdd - 1) < 0.01
    let vddus = tran1.tvdd*1e6
    echo "vdd_us = $&vddus"
  end
end

if tran1.finalpark < stuck
  let parkus = (tran1.runend - edge)*1e6
  echo "parked_us = $&parkus"
else
  if abs(tran1.finalpark/inormpark - 1) < 0.01
    let parkus = (tran1.tpark - edge)*1e6
    echo "parked_us = $&parkus"
  end
end

if inormal > stuck
  let ratio = iendramp/inormal
  echo "ramp_ratio = $&ratio"
end
.endc
.end
