refbuf OTA input offset in unity gain with mismatch
* ---------------------------------------------------------------------------
* pair.sp  signed input offset of the OTA on the macro's own bias
* ---------------------------------------------------------------------------
.include $ROOT/cells/refbuf_ibias.spice
.include $ROOT/cells/refbuf_cbias.spice
.include $ROOT/cells/refbuf_park.spice
.include $ROOT/cells/refbuf_ota.spice

* ---------------------------------------------------------------------------
* Supply, drive and load
* ---------------------------------------------------------------------------
Vdda   vdda   0  {vdd}
Vena   ena_s  0  pwl(0 0 0.5u 0 0.502u {vddd})
Vfast  fast_s 0  0
Rena   ena_s  en_a    1k
Rfast  fast_s fast_a  1k
Cena   en_a   0  20f
Cfast  fast_a 0  20f
Cok    bias_ok 0 5f

* input at half of vdda
Emid   vsrc   0  vdda 0  0.5
Rsrc   vsrc   vp  10k
Cload  vout   0  20p

* ---------------------------------------------------------------------------
* Bias and OTA
* ---------------------------------------------------------------------------
Xpark  vdda 0 en_a fast_a en enb fast fastb vout iref
+      vbn vbcn vbp vbcp vbnf vbpf refbuf_park
Xibias vdda 0 en enb iref bias_ok ibloop ibloop refbuf_ibias
Xcbias vdda 0 en enb iref vbn vbcn vbp vbcp vbnf vbpf refbuf_cbias
Xdut   vdda 0 en enb vp vout vout vbn vbcn vbp vbcp vbnf vbpf fast fastb
+      refbuf_ota

.control
set num_threads=1
save v(vout) v(vsrc)
tran 10n 30u 0 50n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* The sign is kept, so that the row's sigma is a true sigma.
meas tran vout_end avg v(vout) from=28u to=30u
meas tran vsrc_end avg v(vsrc) from=28u to=30u
let offset_mv = (vout_end - vsrc_end) * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
