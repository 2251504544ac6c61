refbuf supply rejection of the output error
* ---------------------------------------------------------------------------
* psrr.sp  supply rejection of the core in unity-gain feedback
* ---------------------------------------------------------------------------
.include $ROOT/cells/refbuf_core.spice

* ---------------------------------------------------------------------------
* Supply, drive and load
* ---------------------------------------------------------------------------
Vdda   vdda    0  dc {vdd} ac 1
Vena   ena_s   0  dc {vddd}
Vfast  fast_s  0  dc 0
Rena   ena_s   en_a    1k
Rfast  fast_s  fast_a  1k
Cok    bias_ok 0  5f
Cena   en_a    0  20f
Cfast  fast_a  0  20f
Cload  vout    0  20p

Xdut   vdda 0 en_a fast_a vout bias_ok refbuf_core

* Steer the operating point away from the zero-current state of the
* self-biased source.
.nodeset v(vout)={vdd/2} v(xdut.xloop.vmid)={vdd/2}
.nodeset v(xdut.xloop.iref)=0.25 v(xdut.xloop.vbp)={vdd-0.38}

.control
set num_threads=1
save vout vdda vdda#branch

* ---------------------------------------------------------------------------
* Operating point check
* ---------------------------------------------------------------------------
op
let idda = -i(vdda)
let alive = idda gt 5e-6
if alive = 0
  echo "psrr: core draws $&idda A, the bias is off, no figures"
end

ac lin 1 1k 1k

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* The error is VOUT minus half of VDDA, so a perfect divider and OTA reject
* the ripple completely.
let error = v(vout) - 0.5 * v(vdda)
if op1.alive
  let rejection_db = -db(error)
  echo "rejection_db = $&rejection_db"
end
.endc
.end
