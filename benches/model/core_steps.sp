refbuf core wake-up, small steps, fast leg and power-down for the model
* ---------------------------------------------------------------------------
* core_steps.sp  core parameters for the real-number model
* ---------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/refbuf_core.spice

* en_a rises at 1 us from the parked state and vmid lands a few mV under
* its final value. The first phase lasts 25 us, so that the residue, which
* decays with up to 3.7 us over the corners, is under 15 uV in the settled
* window before the kick. The kick and the fast leg then need only the
* loop, a few hundred ns. fast_a rises at 30 us and falls at 44 us, and
* en_a falls at 48 us. Power-down gets 40 us and its current is taken over
* the last 10 us, as in pd.sp, because the leakage settles slowly.
.param t_on   = 1u
.param t_kick = 26u
.param t_fast = 30u
.param t_fkck = 40u
.param t_foff = 44u
.param t_off  = 48u

* ---------------------------------------------------------------------------
* Supply, drive and load
* ---------------------------------------------------------------------------
Vdda   vdda   0  {vdd}
Vena   ena_s  0  pwl(0 0 {t_on} 0 {t_on+2n} {vddd} {t_off} {vddd} {t_off+2n} 0)
Vfast  fast_s 0  pwl(0 0 {t_fast} 0 {t_fast+2n} {vddd} {t_foff} {vddd} {t_foff+2n} 0)
* logic inputs through 1 kOhm and 20 fF of wire, as in pd.sp
Rena   ena_s  en_a    1k
Rfast  fast_s fast_a  1k
Cena   en_a   0  20f
Cfast  fast_a 0  20f
Cok    bias_ok 0 5f

* 1 pF of the 20 pF load returns to a step source. Each 0.2 V step down
* kicks VOUT by 10 mV, small enough for the input pair to stay linear, and
* the recovery gives the closed-loop time constant C/gm = 1/(2*pi*UGB).
Cload  vout   0     19p
Ckick  vout   kick  1p
Vkick  kick   0  pwl(0 0.4 {t_kick} 0.4 {t_kick+2n} 0.2 {t_fkck} 0.2 {t_fkck+2n} 0)

Xdut   vdda 0 en_a fast_a vout bias_ok refbuf_core

* The bias current is read in XP3, the unit copy that feeds the cbias
* diode, because iref has no branch of its own to sense.
.control
set num_threads=1
save v(vout) v(vdda) i(Vdda) v(kick) v(en_a) v(fast_a) v(bias_ok) v(xdut.xloop.vmid)
+ @n.xdut.xloop.xibias.xp3.nsg13_lv_pmos[ids]
tran 5n 88u 0 10n

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata core_steps.dat v(vout) v(vdda) i(Vdda) v(kick) v(en_a) v(fast_a) v(bias_ok) v(xdut.xloop.vmid)
+ @n.xdut.xloop.xibias.xp3.nsg13_lv_pmos[ids]
.endc
.end
