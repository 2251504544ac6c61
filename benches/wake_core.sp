refbuf core wake-up on the sequencer's clock cycles
* ---------------------------------------------------------------------------
* wake_core.sp  core wake-up from en_a with READY from the RTL
* ---------------------------------------------------------------------------
.include $ROOT/cells/refbuf_core.spice

* KLU as in benches/wake.sp. chgtol keeps its default, because the only flop
* here is the load on bias_ok and its output goes nowhere. Over the 50 runs
* of the rows, lowering it as benches/wake.sp does took a third more CPU and
* moved no time by more than 1.5 ns and no overshoot by more than 0.041 %.
* gmin and abstol are ten times their defaults. With the drawn blocks
* extracted, Newton failed on vout as the bias came up (timestep too small
* near 5.0 us) in mismatch samples at tt and at slow_cold with 30 pF. With
* 10 pS across each junction alone another sample failed, and with a
* current tolerance of 10 pA as well every one of the 51 runs of the rows
* went through, its figures within 1.5 ns of the runs that had converged.
.options klu gmin=1e-11 abstol=1e-11

.param wake_cycles = 8
.param cload       = 20p

* EN and the run length as in benches/wake.sp
.param t_en        = 2.52u
.param t_stop      = {t_en + 12u + max(10, wake_cycles + 5) * 1u}

* ---------------------------------------------------------------------------
* Sequencer cycles
* ---------------------------------------------------------------------------
* The CLK source starts its rising edge at t_clk + k * period. EN is sampled
* on the first edge after it and en_a follows one edge later, with fast_a
* high for the next WAKE_CYCLES cycles (rtl/refbuf_seq.sv). The post script
* checks both edges against the RTL.
.param period      = 1u
.param t_clk       = 0.5u
.param t_en_a      = {t_clk + (floor((t_en - t_clk) / period) + 2) * period}
.param t_fast_off  = {t_en_a + max(wake_cycles, 1) * period}
.param fast_level  = {min(wake_cycles, 1) * vddd}

* Clock to output delays of the sequencer's flops, from the whole-macro run
* at tt (signoff sim signoff/refbuf.toml wake --corner tt --at
* wake_cycles=0,15): en_a 0.276 ns, fast_a 0.268 ns rising and 0.251 ns
* falling, READY 0.235 ns after the CLK pin crosses VDDD/2. The en_a and
* fast_a sources start their edges 1.5 ns after the CLK source. At tt that
* puts en_a about 1.4 ns after the CLK pin. At sf, 85 C and 1.08 V the
* clock buffer into 20 fF is 0.4 ns slower than the fast_a buffer, and the
* 0.40 ns of the first version put the fall of fast_a ahead of the CLK pin.
* READY is placed t_q_ready after the RTL's clock edge.
.param t_q_en      = 1.5n
.param t_q_ready   = 0.235n

* ---------------------------------------------------------------------------
* Supplies and load
* ---------------------------------------------------------------------------
Vdda   vdda   0  {vdd}
Vddd   vddd   0  {vddd}
Cload  vout   0  {cload}

* ---------------------------------------------------------------------------
* Logic drive
* ---------------------------------------------------------------------------
* CLK, RST_N and EN are driven as in benches/wake.sp and reach only the
* bias_ok flop and the RTL replay. en_a and fast_a come through the same
* 10 kOhm and 100 fF into a kit buffer of the drive of the sequencer's
* output flops (sg13g2_dfrbpq_1).
Vclk   clk_s  0  pulse(0 {vddd} {t_clk} 5n 5n 0.495u {period})
Vrst   rst_s  0  pwl(0 0 0.2u 0 0.205u {vddd})
Ven    en_s   0  pwl(0 0 {t_en} 0 {t_en+5n} {vddd})
Vena   ena_s  0  pwl(0 0 {t_en_a+t_q_en} 0 {t_en_a+t_q_en+5n} {vddd})
Vfast  fast_s 0  pwl(0 0 {t_en_a+t_q_en} 0 {t_en_a+t_q_en+5n} {fast_level}
+                    {t_fast_off+t_q_en} {fast_level} {t_fast_off+t_q_en+5n} 0)
Rclk   clk_s  clk_f  10k
Rrst   rst_s  rst_f  10k
Ren    en_s   en_f   10k
Rena   ena_s  ena_f  10k
Rfast  fast_s fast_f 10k
Cclkf  clk_f  0  100f
Crstf  rst_f  0  100f
Cenf   en_f   0  100f
Cenaf  ena_f  0  100f
Cfastf fast_f 0  100f
Xbclk  clk    clk_f  vddd 0 sg13g2_buf_4
Xbrst  rst_n  rst_f  vddd 0 sg13g2_buf_4
Xben   en     en_f   vddd 0 sg13g2_buf_4
Xbena  en_a   ena_f  vddd 0 sg13g2_buf_1
Xbfast fast_a fast_f vddd 0 sg13g2_buf_1
Cbclk  xbclk.net1   0  0.5f
Cbrst  xbrst.net1   0  0.5f
Cben   xben.net1    0  0.5f
Cbena  xbena.net1   0  0.5f
Cbfast xbfast.net1  0  0.5f
Cclk   clk    0  20f
Crst   rst_n  0  20f
Cen    en     0  20f

* wire between the domains, as in cells/refbuf.spice and the sequencer netlist
Cw_ena   en_a   0  11f
Cw_fasta fast_a 0  11f
Cw_ok    bias_ok 0 1.5f

* bias_ok synchroniser flop of the sequencer as its load
Xsync  bias_q clk bias_ok en vddd 0 sg13g2_dfrbpq_1

Xdut   vdda 0 en_a fast_a vout bias_ok refbuf_core

* level probes for the control block
Vpten  p_ten  0  {t_en}
Vpwc   p_wc   0  {wake_cycles}
Vpq    p_q    0  {t_q_ready}

.tran 5n {t_stop} 0 10n

.control
set num_threads=1
save v(vout) v(vdda) i(Vdda) v(p_ten) v(p_wc) v(p_q) v(vddd)
+ v(clk) v(rst_n) v(en) v(bias_ok) v(en_a) v(fast_a)
run

* ---------------------------------------------------------------------------
* Waveform for scripts/wake_core_post.tcl
* ---------------------------------------------------------------------------
let ten    = v(p_ten)[0]
let supply = v(vddd)[0]
let cycles = v(p_wc)[0]
let delay  = v(p_q)[0]
echo "t_en $&ten"             > wake.par
echo "vddd $&supply"         >> wake.par
echo "settle_band 0.001"     >> wake.par
echo "wake_cycles $&cycles"  >> wake.par
echo "ready_delay $&delay"   >> wake.par
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.dat v(vout) v(vdda) i(Vdda) v(clk) v(rst_n) v(en)
+ v(bias_ok) v(en_a) v(fast_a)
.endc
.end
