refbuf macro wake-up with the sequencer cells
* ---------------------------------------------------------------------------
* wake.sp  macro wake-up from EN with the sequencer cells running
* ---------------------------------------------------------------------------
.include $ROOT/cells/refbuf_core.spice
.include $ROOT/build/syn/refbuf_seq.spice
.include $ROOT/cells/refbuf.spice

* SPARSE stopped with a time step too small at logic edges in about one
* run in three, at every corner, so the deck selects KLU.
*
* chgtol is lowered from its default of 10 fC, which is more charge than any
* node of the kit cells holds, so the step control also watches the logic.
* Without it, steps of 0.7 ns were tried across clock edges and 10 ns into
* the rise of bias_ok. ngspice starts each retry from the failed attempt, and
* from there Newton either never converged again (time step too small at
* the slow and skewed corners) or put the bias_meta master latch on its
* metastable point, where Gear held it until bias_ok rose (one cycle early).
* 3 fC took 18 % fewer time points and gave the same figures at the five
* corners, but at fs, 0 C, 1.32 V and bcs the step collapsed on clk_f at
* 16 us (make crossings), so the deck keeps 1 fC.
.options klu chgtol=1e-15

.param wake_cycles = 8
.param cload       = 20p

* EN rises 20 ns after a rising CLK edge, so the synchroniser loses almost
* a whole cycle. READY is due about 10 us after EN, or WAKE_CYCLES + 4 us
* when the count is later, and the run goes on for 12 us more to hold the
* 6 us window of the enabled current with margin.
.param t_en        = 2.52u
.param t_stop      = {t_en + 12u + max(10, wake_cycles + 5) * 1u}

* ---------------------------------------------------------------------------
* Supplies and load
* ---------------------------------------------------------------------------
Vdda   vdda   0  {vdd}
Vddd   vddd   0  {vddd}
Cload  vout   0  {cload}

* ---------------------------------------------------------------------------
* Logic drive
* ---------------------------------------------------------------------------
* Each input comes through 10 kOhm and 100 fF into a kit buffer on VDDD, as
* on the chip, and sees 20 fF of wire at the macro pin. The buffers get the
* same 0.5 fF inside as the sequencer's cells.
Vclk   clk_s  0  pulse(0 {vddd} 0.5u 5n 5n 0.495u 1u)
Vrst   rst_s  0  pwl(0 0 0.2u 0 0.205u {vddd})
Ven    en_s   0  pwl(0 0 {t_en} 0 {t_en+5n} {vddd})
Vw0    w0_s   0  {vddd*(wake_cycles - 2*floor(wake_cycles/2))}
Vw1    w1_s   0  {vddd*(floor(wake_cycles/2) - 2*floor(wake_cycles/4))}
Vw2    w2_s   0  {vddd*(floor(wake_cycles/4) - 2*floor(wake_cycles/8))}
Vw3    w3_s   0  {vddd*(floor(wake_cycles/8) - 2*floor(wake_cycles/16))}
Rclk   clk_s  clk_f  10k
Rrst   rst_s  rst_f  10k
Ren    en_s   en_f   10k
Rw0    w0_s   w0_f   10k
Rw1    w1_s   w1_f   10k
Rw2    w2_s   w2_f   10k
Rw3    w3_s   w3_f   10k
Cclkf  clk_f  0  100f
Crstf  rst_f  0  100f
Cenf   en_f   0  100f
Cw0f   w0_f   0  100f
Cw1f   w1_f   0  100f
Cw2f   w2_f   0  100f
Cw3f   w3_f   0  100f
Xbclk  clk    clk_f  vddd 0 sg13g2_buf_4
Xbrst  rst_n  rst_f  vddd 0 sg13g2_buf_4
Xben   en     en_f   vddd 0 sg13g2_buf_4
Xbw0   w0     w0_f   vddd 0 sg13g2_buf_4
Xbw1   w1     w1_f   vddd 0 sg13g2_buf_4
Xbw2   w2     w2_f   vddd 0 sg13g2_buf_4
Xbw3   w3     w3_f   vddd 0 sg13g2_buf_4
Cbclk  xbclk.net1  0  0.5f
Cbrst  xbrst.net1  0  0.5f
Cben   xben.net1   0  0.5f
Cbw0   xbw0.net1   0  0.5f
Cbw1   xbw1.net1   0  0.5f
Cbw2   xbw2.net1   0  0.5f
Cbw3   xbw3.net1   0  0.5f
Cclk   clk    0  20f
Crst   rst_n  0  20f
Cen    en     0  20f
Cw0    w0     0  20f
Cw1    w1     0  20f
Cw2    w2     0  20f
Cw3    w3     0  20f

* host's flop on READY
Cready ready  0  5f

Xdut   vdda vddd 0 vout clk rst_n en w3 w2 w1 w0 ready refbuf

* level probes for the control block
Vpten  p_ten  0  {t_en}
Vpwc   p_wc   0  {wake_cycles}

.tran 5n {t_stop} 0 10n

.control
set num_threads=1
save v(vout) v(vdda) v(vddd) v(ready) i(Vdda) v(p_ten) v(p_wc)
+ v(clk) v(rst_n) v(en) v(xdut.bias_ok) v(xdut.en_a) v(xdut.fast_a)
run

* ---------------------------------------------------------------------------
* Waveform for scripts/wake_post.tcl
* ---------------------------------------------------------------------------
let ten    = v(p_ten)[0]
let supply = v(vddd)[0]
let cycles = v(p_wc)[0]
echo "t_en $&ten"             > wake.par
echo "vddd $&supply"         >> wake.par
echo "settle_band 0.001"     >> wake.par
echo "wake_cycles $&cycles"  >> wake.par
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.dat v(vout) v(ready) v(vdda) i(Vdda) v(clk) v(rst_n) v(en)
+ v(xdut.bias_ok) v(xdut.en_a) v(xdut.fast_a)
.endc
.end
