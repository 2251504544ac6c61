refbuf core kickback from a switched sampling capacitor
* ---------------------------------------------------------------------------
* kick.sp  kickback of a 2 pF sampling capacitor on VOUT
* ---------------------------------------------------------------------------
.include $ROOT/cells/refbuf_core.spice

* The core wakes at 0.5 us and has 29.5 us to settle, about eight vmid
* time constants at the slowest corner. The capacitor then samples VOUT for
* 1 us every 10 us, and only the last of the four periods is judged, so that
* what the earlier kicks leave on vmid is part of the figure.
.param t_first  = 30u
.param period   = 10u
.param t_track  = 1u
.param t_reset  = 5u
.param t_judged = {t_first + 3 * period}

* An extra track phase of t_long follows the judged period, so that the
* track time VOUT needs to settle with the capacitor joined can be read
* where it exceeds t_track.
.param t_long   = 3u
.param t_extra  = {t_first + 4 * period}
.param t_stop   = {t_extra + t_long + 0.2u}

* 1 resets the capacitor to VDDA in place of VSS
.param reset_vdda = 0

* vmid is read 50 ns after en_a, when the filter has landed it, and 8 us
* after en_a, about when READY rises with WAKE_CYCLES = 0.
.param t_land    = 0.55u
.param t_residue = 8.5u

* ---------------------------------------------------------------------------
* Supplies and core
* ---------------------------------------------------------------------------
Vdda   vdda   0  {vdd}
Vddd   vddd   0  {vddd}
Vena   ena_s  0  pwl(0 0 0.5u 0 0.502u {vddd})
Vfast  fast_s 0  0
Rena   ena_s  en_a    1k
Rfast  fast_s fast_a  1k
Cena   en_a   0  20f
Cfast  fast_a 0  20f
Cok    bias_ok 0  5f
Cload  vout   0  20p

Xdut   vdda 0 en_a fast_a vout bias_ok refbuf_core

* ---------------------------------------------------------------------------
* Sampling clocks
* ---------------------------------------------------------------------------
* Each phase comes through 10 kOhm and 100 fF into a kit buffer on VDDD.
* The reset phase starts 2 us after the track phase ends and stops 2 us
* before the next one begins, and the capacitor is not reset after the
* extra track phase.
Vtrk   trk_s  0  pwl(0 0
+ {t_first}           0 {t_first+5n}           {vddd} {t_first+t_track}           {vddd} {t_first+t_track+5n}           0
+ {t_first+period}    0 {t_first+period+5n}    {vddd} {t_first+period+t_track}    {vddd} {t_first+period+t_track+5n}    0
+ {t_first+2*period}  0 {t_first+2*period+5n}  {vddd} {t_first+2*period+t_track}  {vddd} {t_first+2*period+t_track+5n}  0
+ {t_judged}          0 {t_judged+5n}          {vddd} {t_judged+t_track}          {vddd} {t_judged+t_track+5n}          0
+ {t_extra}           0 {t_extra+5n}           {vddd} {t_extra+t_long}            {vddd} {t_extra+t_long+5n}            0)
.param t_rst = {t_first + t_track + 2u}
Vrst   rst_s  0  pwl(0 0
+ {t_rst}           0 {t_rst+5n}           {vddd} {t_rst+t_reset+5n}           {vddd} {t_rst+t_reset+10n}           0
+ {t_rst+period}    0 {t_rst+period+5n}    {vddd} {t_rst+period+t_reset+5n}    {vddd} {t_rst+period+t_reset+10n}    0
+ {t_rst+2*period}  0 {t_rst+2*period+5n}  {vddd} {t_rst+2*period+t_reset+5n}  {vddd} {t_rst+2*period+t_reset+10n}  0
+ {t_rst+3*period}  0 {t_rst+3*period+5n}  {vddd} {t_rst+3*period+t_reset+5n}  {vddd} {t_rst+3*period+t_reset+10n}  0)
Rtrk   trk_s  trk_f  10k
Rrst   rst_s  rst_f  10k
Ctrkf  trk_f  0  100f
Crstf  rst_f  0  100f
Xbtrk  phi    trk_f  vddd 0 sg13g2_buf_4
Xitrk  phib   phi    vddd 0 sg13g2_inv_2
Xbrst  phir   rst_f  vddd 0 sg13g2_buf_4
Cphi   phi    0  20f
Cphib  phib   0  20f
Cphir  phir   0  20f

* ---------------------------------------------------------------------------
* Sampling switch and capacitor
* ---------------------------------------------------------------------------
* transmission gate of the ADC input
XMtn   vout   phi   samp  0     sg13_lv_nmos w=2u l=0.13u
XMtp   vout   phib  samp  vddd  sg13_lv_pmos w=4u l=0.13u

* Reset between samples. Only the switch to the chosen rail is placed, so
* the VSS case carries no idle PMOS. The PMOS gate comes from an inverter on
* VDDA, so that the switch is off at fast_hot, where VDDD is below VDDA.
* .if reads no braces, so it tests reset_rail, which holds the setting.
.param reset_rail = {reset_vdda}
.if (reset_rail == 1)
Xirst  phirb  phir  vdda  0     sg13g2_inv_2
Cphirb phirb  0  20f
XMrs   samp   phirb vdda  vdda  sg13_lv_pmos w=2u l=0.13u
.else
XMrs   samp   phir  0     0     sg13_lv_nmos w=1u l=0.13u
.endif
Csamp  samp   0  2p

* level probes for the control block
Vpland p_land    0  {t_land}
Vpres  p_residue 0  {t_residue}
Vpfst  p_first   0  {t_first}
Vpext  p_extra   0  {t_extra}

.tran 5n {t_stop} 0 10n

.control
set num_threads=1
save v(vout) v(xdut.xloop.vmid) v(phi) v(vddd) v(p_land) v(p_residue) v(p_first) v(p_extra)
run

* ---------------------------------------------------------------------------
* vmid after enable
* ---------------------------------------------------------------------------
let t_land    = v(p_land)[0]
let t_residue = v(p_residue)[0]
let t_settled = v(p_first)[0] - 0.1e-6
meas tran vmid_landed  find v(xdut.xloop.vmid) at=$&t_land
meas tran vmid_late    find v(xdut.xloop.vmid) at=$&t_residue
meas tran vmid_settled find v(xdut.xloop.vmid) at=$&t_settled
let vmid_land_mv    = (vmid_landed - vmid_settled) * 1e3
let vmid_residue_mv = (vmid_late - vmid_settled) * 1e3

* ---------------------------------------------------------------------------
* Judged sampling period
* ---------------------------------------------------------------------------
* The final value is VOUT as the extra track phase begins, 9 us after the
* judged one ends. The kicks are taken in both directions, because a
* capacitor reset to VDDA lifts VOUT.
let logic_half = 0.5 * v(vddd)[0]
let t_extra = v(p_extra)[0]
meas tran t_close when v(phi)=$&logic_half rise=4
meas tran t_open  when v(phi)=$&logic_half fall=4
let t_before = t_close - 20n
meas tran vout_final  find v(vout) at=$&t_extra
meas tran vout_before find v(vout) at=$&t_before
meas tran vmid_before find v(xdut.xloop.vmid) at=$&t_before
meas tran vout_low    min v(vout) from=$&t_close to=$&t_open
meas tran vout_high   max v(vout) from=$&t_close to=$&t_open
meas tran vout_open   find v(vout) at=$&t_open
meas tran vmid_high   max v(xdut.xloop.vmid) from=$&t_close to=$&t_extra
meas tran vmid_low    min v(xdut.xloop.vmid) from=$&t_close to=$&t_extra

* ---------------------------------------------------------------------------
* Recovery into 0.1 % of the final value for good
* ---------------------------------------------------------------------------
* outside is positive wherever VOUT is out of the band, so its last zero
* crossing after the switch closes is the entry for good. VOUT always leaves
* the band when the switch closes, so that crossing exists.
let band    = 1e-3 * vout_final
let outside = abs(v(vout) - vout_final) - band
meas tran t_back when outside=0 cross=LAST from=$&t_close to=$&t_extra

* ---------------------------------------------------------------------------
* Track time on the extra period
* ---------------------------------------------------------------------------
* The entry for good is taken before the switch opens. A VOUT still out of
* the band then leaves the figure unprinted, because the entry lies beyond
* t_long.
meas tran t_long_close when v(phi)=$&logic_half rise=5
meas tran t_long_open  when v(phi)=$&logic_half fall=5
let t_long_end = t_long_open - 20n
meas tran t_in when outside=0 cross=LAST from=$&t_long_close to=$&t_long_end
meas tran outside_end find outside at=$&t_long_end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let vout_down_mv   = (vout_before - vout_low) * 1e3
let vout_up_mv     = (vout_high - vout_before) * 1e3
let vout_kick_mv   = vout_down_mv
if vout_up_mv > vout_down_mv
  let vout_kick_mv = vout_up_mv
end
let vmid_up_mv     = (vmid_high - vmid_before) * 1e3
let vmid_down_mv   = (vmid_before - vmid_low) * 1e3
let vmid_kick_mv   = vmid_up_mv
if vmid_down_mv > vmid_up_mv
  let vmid_kick_mv = vmid_down_mv
end
let track_error_mv = (vout_open - vout_final) * 1e3
let recovery_us    = (t_back - t_close) * 1e6
let track_us       = (t_in - t_long_close) * 1e6
echo "vout_kick_mv = $&vout_kick_mv"
echo "vmid_kick_mv = $&vmid_kick_mv"
echo "track_error_mv = $&track_error_mv"
echo "recovery_us = $&recovery_us"
if outside_end < 0
  echo "track_us = $&track_us"
else
  echo "kick: VOUT is still out of the 0.1 % band when the extra track phase ends"
end
echo "vmid_land_mv = $&vmid_land_mv"
echo "vmid_residue_mv = $&vmid_residue_mv"
.endc
.end
