refbuf core supply current in power-down
* ---------------------------------------------------------------------------
* pd.sp  analog supply current of the core in power-down
* ---------------------------------------------------------------------------
.include $ROOT/cells/refbuf_core.spice

* ---------------------------------------------------------------------------
* Supply, drive and load
* ---------------------------------------------------------------------------
* The core is woken first and then parked, so the figure is taken after a
* real shutdown rather than from an operating point.
Vdda   vdda   0  {vdd}
Vena   ena_s  0  pwl(0 0 0.5u 0 0.502u {vddd} 15u {vddd} 15.002u 0)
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
save i(Vdda) v(vout)
tran 10n 60u 0 50n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
meas tran idda_pd avg i(Vdda) from=50u to=60u
meas tran vout_pd find v(vout) at=60u
let idda_na = -idda_pd * 1e9
echo "idda_na = $&idda_na"
.endc
.end
