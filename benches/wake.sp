refbuf macro wake-up with the sequencer cells
* ---------------------------------------------------------------------------
* wake.sp  macro wake-up from EN with the sequencer cells running
* ---------------------------------------------------------------------------
.include $ROOT/cells/refbuf_core.spice
.include $ROOT/build/syn/refbuf_seq.spice
.include $ROOT/cells/refbuf.spice

* SPARSE stopped with a time step too small at logic edges in about one
* run in three, at every corner. KLU, smoothed logic inputs and wire loads
* inside the cells ran every such case through.
.options klu

.param wake_cycles = 8
.param cload       = 20p
.param t_en        = 2.3u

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

.control
set num_threads=1
save v(vout) v(vdda) v(vddd) v(ready) i(Vdda) v(p_ten)
tran 5n 34u 0 10n

* ---------------------------------------------------------------------------
* Waveform for scripts/wake_post.tcl
* ---------------------------------------------------------------------------
let ten  = v(p_ten)[0]
let supply = v(vddd)[0]
echo "t_en $&ten"          > wake.par
echo "vddd $&supply"      >> wake.par
echo "settle_band 0.001"  >> wake.par
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.dat v(vout) v(ready) v(vdda) i(Vdda)
.endc
.end
