refbuf core wake-up with the fast leg on for the model
* ---------------------------------------------------------------------------
* core_fast.sp  core slew with fast_a high from the start
* ---------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/refbuf_core.spice

* en_a and fast_a rise together at 1 us from the parked state, as the
* sequencer raises them when WAKE_CYCLES is above zero. Only the slew is
* taken here, so the run stops once VOUT is past 60 % of mid-supply even at
* slow_cold. The step when the fast leg turns off comes from core_steps.
.param t_on = 1u

* ---------------------------------------------------------------------------
* Supply, drive and load
* ---------------------------------------------------------------------------
Vdda   vdda   0  {vdd}
Vena   ena_s  0  pwl(0 0 {t_on} 0 {t_on+2n} {vddd})
Vfast  fast_s 0  pwl(0 0 {t_on} 0 {t_on+2n} {vddd})
* logic inputs through 1 kOhm and 20 fF of wire, as in pd.sp
Rena   ena_s  en_a    1k
Rfast  fast_s fast_a  1k
Cena   en_a   0  20f
Cfast  fast_a 0  20f
Cok    bias_ok 0 5f
Cload  vout   0  20p

Xdut   vdda 0 en_a fast_a vout bias_ok refbuf_core

.control
set num_threads=1
save v(vout) v(vdda) v(en_a) v(fast_a)
tran 5n 7u 0 10n

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata core_fast.dat v(vout) v(vdda) v(en_a) v(fast_a)
.endc
.end
