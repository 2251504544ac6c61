refbuf output error with mismatch
* ---------------------------------------------------------------------------
* offset.sp  signed output error of the core with mismatch
* ---------------------------------------------------------------------------
.include $ROOT/cells/refbuf_core.spice

* ---------------------------------------------------------------------------
* Supply, drive and load
* ---------------------------------------------------------------------------
Vdda   vdda   0  {vdd}
Vena   ena_s  0  pwl(0 0 0.5u 0 0.502u {vddd})
Vfast  fast_s 0  0
Rena   ena_s  en_a    1k
Rfast  fast_s fast_a  1k
Cload  vout   0  20p
Cok    bias_ok 0 5f
Cena   en_a   0  20f
Cfast  fast_a 0  20f

Xdut   vdda 0 en_a fast_a vout bias_ok refbuf_core

.control
set num_threads=1
save v(vout) v(vdda)
tran 10n 30u 0 50n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* The sign is kept, so that the row's sigma is a true sigma.
meas tran vout_end avg v(vout) from=28u to=30u
meas tran vdda_end avg v(vdda) from=28u to=30u
let error_mv = (vout_end - 0.5 * vdda_end) * 1e3
echo "error_mv = $&error_mv"
.endc
.end
