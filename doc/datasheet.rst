==================================================
fumrefbuf mid-supply reference buffer, IHP SG13G2
==================================================

1 Description
=============

fumrefbuf holds 0.5·VDDA on a 5 to 30 pF ADC sampling node. It draws a few
microamperes from VDDA when enabled and only leakage in power-down, and it
raises READY once VOUT has settled after EN. It runs from 1.08 to 1.32 V on
VDDA and on an independent logic supply VDDD, over 0 to 85 °C. It uses
sg13_lv devices, with sg13_hv_nmos (thick oxide) for the OTA's NMOS
output cascode, the vbcn replica and the switches that must block VDDA in
power-down.

An rhigh divider of two 0.24 MOhm legs halves VDDA. A 10.6 pF MIM
filter on its midpoint, split between the divider's switched top and VSS,
keeps the divider's wideband noise and the OTA's kickback off vmid, and
precharges vmid at enable (section 7). A single-stage
folded-cascode OTA with an NMOS input pair in weak inversion follows it in
unity gain. Its output node is the dominant pole, so the load capacitor
compensates the loop. The bias comes from a threshold-referenced current
source, I = VGS/R on rhigh, whose reference device is sized for a VGS of
at least 0.45 V at tt. Its current is 0.466 uA at tt and spans 0.363 to
0.812 uA over the five corners (schematic current source, startup bench of
the run in section 5). The bias current rises with temperature, because
rhigh's resistance falls faster than VGS, and the OTA's tail spans 4.9 to
16.5 uA between the low_current and high_current corners (margin deck,
schematic). A wide-swing
cascode generator turns this current into the OTA's bias lines. Each
cascode line comes from a replica of the device under the cascode at that
device's current density, standing on a short rhigh segment, so the drain
of the folding sources and of the NMOS mirror sits one VDSAT plus a fixed
share of the reference VGS from its rail and follows the VDSAT over
process, temperature and current. The NMOS output cascode is thick oxide,
because a thin-oxide NMOS reaches a gm/gds of only 25 to 47 at any length
in this kit. A second tail leg adds half
of the tail, folding-source and folded-branch currents during the first
WAKE_CYCLES clock cycles, so that the output charges faster while the
non-dominant poles keep their distance from the unity-gain frequency. Two
clamps hold the folding nodes while the input pair slews, which keeps the
conducting input device in saturation and the wake-up overshoot small.

2 Pins
======

The pins of the macro are listed below.

================  ==========  ==============  ========================================================================
Pin               Type        Domain          Function
================  ==========  ==============  ========================================================================
VDDA              supply      1.08 to 1.32 V  analog supply
VDDD              supply      1.08 to 1.32 V  logic supply, independent of VDDA
VSS               ground                      common ground and substrate
VOUT              output      VDDA            0.5·VDDA into 5 to 30 pF, VSS in power-down
CLK               input       VDDD            1 MHz
RST_N             input       VDDD            asynchronous reset, active low
EN                input       VDDD            enable; low clears the sequencer at once
WAKE_CYCLES[3:0]  input       VDDD            fast-charge cycles, static while EN is high
READY             output      VDDD            high once VOUT has settled, except in the open cases of sections 4 and 8
================  ==========  ==============  ========================================================================

Every sequencer output is low in power-down, so a dead VDDD or an asserted
RST_N parks the analog core.

3 Blocks
========

Each analog block is one SPICE subcircuit in cells/. The table gives the
ports and the role of each.

============  ==============================================================  =======================================================
Block         Ports                                                           Function
============  ==============================================================  =======================================================
refbuf_div    vdda vss en enb vmid                                            4 x 206 by 4.8 um rhigh legs, PMOS switch, vmid filter
refbuf_ibias  vdda vss en enb iref bias_ok n1 ng                              VGS/R loop, start-up branch, iref output, bias_ok flag
refbuf_cbias  vdda vss en enb iref vbn vbcn vbp vbcp vbnf vbpf                wide-swing cascode bias lines
refbuf_ota    vdda vss en enb vp vn vout vbn vbcn vbp vbcp vbnf vbpf fast     folded-cascode OTA, fast leg, slew and inner-node clamps
              fastb
refbuf_park   vdda vss en_a fast_a en enb fast fastb vout iref vbn vbcn vbp   VDDA-level control buffers, clamps on vout, iref and
              vbcp vbnf vbpf                                                  every bias line
refbuf_core   vdda vss en_a fast_a vout bias_ok                               the five blocks with estimated wire loads
refbuf_seq    clk rst_n en wake_cycles_0..3 bias_ok en_a fast_a ready vddd    wake-up sequencer on sg13g2_stdcell
              vss
============  ==============================================================  =======================================================

model/refbuf_core_model.sv is a real-number SystemVerilog model of
refbuf_core with the same ports, described in section 9.

The current source brings its local loop out on n1 and ng, which
refbuf_core joins, so that the stability bench can break the loop with a
probe. The OTA takes en and enb for the clamps on its tail, folding and
mirror nodes. refbuf_core also exists as refbuf_loop with the OTA's
inverting input on a port of its own, for the loop bench.

bias_ok compares the I·R drop across the loop resistor with the threshold
of a detector device fed by 0.3 of the loop current. Both sides scale as
VGS/R, so the flag trips at a fixed fraction of the final current rather
than at a share of whatever current flows. Section 5 gives the trip points,
0.555 to 0.822 of the final current on the rise and 0.557 to 0.770 on the
fall over the five corners (schematic current source, run of section 5).

4 Wake-up sequence
==================

EN low clears the synchronisers, the counters and every output at once, so
power-down needs no clock. The rise of EN passes two flops, and en_a follows
the second flop directly. fast_a is high for the first WAKE_CYCLES cycles
after en_a. bias_ok passes two flops of its own. READY rises when the count
has reached WAKE_CYCLES + 2 and bias_ok has been seen for 6 cycles, and it
falls within two cycles if bias_ok is lost. The table below gives the
sequence in CLK edges counted from the first rising edge after EN.

=====================================  ==================================
Event                                  Edge
=====================================  ==================================
en_a and fast_a rise                   2
fast_a falls                           2 + WAKE_CYCLES
READY rises                            max(WAKE_CYCLES + 4, s + 7)
READY falls after bias_ok is lost      within 2 edges
=====================================  ==================================

Here s is the first edge that samples bias_ok high.

With EN high while VDDA ramps up, READY can rise before VOUT has settled,
because no supply detector qualifies bias_ok yet (R13, open).

5 Figures
=========

The figures below come from the fresh-clone CI run of .ci/run on
2026-12-26 at commit 8e0f6c0 (``signoff run signoff/refbuf.toml`` from
``make test``, 875 s of wall time on 8 cores). In every transistor
bench refbuf_ota and refbuf_cbias are simulated from their extracted
layouts (capacitance only, each group of parallel fingers merged into one
device by scripts/merge_fingers.tcl) and refbuf_div, refbuf_ibias and
refbuf_park
from their schematics with estimated wire loads, which the View column
calls extracted. The sequencer runs as kit transistor cells. The model
rows compare the real-number model with those transistors, the seq rows
come from the RTL around the model, and the flow rows from the sequencer
routed by the stock flow. The saturation margin and the folded branch
share come from signoff/refbuf_margin.toml, which reads device operating
points by their schematic names and so simulates every block from its
schematic. A row that runs several settings gives its worst one at each
corner. The five corners are those of the locked limits: tt, slow_cold
(ss MOS, wcs passives, 0 °C, 1.08 V), fast_hot (ff MOS, bcs passives,
85 °C, 1.32 V), low_current (ff MOS, wcs passives, 0 °C, 1.08 V), the
lowest bias current of the 40 crossings, and high_current (sf MOS, bcs
passives, 85 °C, 1.08 V), the highest at the low supply. In the wake runs EN
rises 20 ns after a rising CLK edge, the phase that delays the synchroniser
most.

.. include:: figures.rst

The enabled VDDA current is 28.30 uA at tt, under the 30 uA limit and
over the 15 uA stretch target. Each folding source gives more than the
whole tail, so that the folding node holds through the wake-up slew, and
the divider draws 2.4 uA for its 0.12 MOhm, so the current grew from the
16.53 uA of the first cut.

With WAKE_CYCLES of 8 or 15, VOUT settles only after the fast leg turns
off wherever that step moves VOUT by more than the 0.1 % band (up to
0.92 mV at fast_hot and high_current, wake figure fast_off_step_mv of the
same run), and before it elsewhere. With nominal devices, READY rises
after VOUT has settled at every corner and setting. The bias current
spans a factor of 3.4 over the corners, and so do the OTA's bandwidth and
slew rate.

The plots below are drawn by scripts/datasheet_plots.gp from the wake,
loop and noise benches of the same run. The wake-up runs at tt with
WAKE_CYCLES = 8 and 20 pF. The loop gain is that of the whole core at tt,
broken at the OTA's inverting input.

.. image:: plots/wake_tt.png

.. image:: plots/loop_tt.png

6 Output noise
==============

VOUT's noise is part of every ECG sample that the ADC takes. The noise
bench (benches/noise.sp) runs .noise on the core with the fast leg off at
every corner. Its load is the parameter cload, 20 pF unless a row sets
another. The in-band figure covers the ECG band, 0.5 to 150 Hz. ngspice has
no periodic noise analysis and its devices are silent in transient, so the
wideband figure, 0.5 Hz to 100 MHz, is an estimate from .noise of what one
sample on the loaded node takes in whole, not a simulation of the sampling.
The bench's log lists every device's contribution at 10 Hz and 100 kHz.
Every rhigh segment shows both its body thermal and its body 1/f noise
there, as every MOS shows its channel and flicker noise. The per-corner
figures at 20 pF are those of section 5, and the plot below is the output
density at tt from the same run.

.. image:: plots/noise_tt.png

The wideband figure is also given at both ends of the load range. The row
noise_wide holds it at 20 pF, and the row noise_wide_load, which has no
limit and gates nothing, prints it at 5 and 30 pF. The OTA's thermal noise
is integrated up to the loop's bandwidth, which is set by the load, so the
wideband figure grows as the load falls. The table below is written by
scripts/datasheet_figures.tcl from the sign-off run named in its header,
with refbuf_ota and refbuf_cbias extracted.

.. include:: figures_noise.rst

The split by device group needs the schematic's device names, because the
extracted blocks are renumbered. The two tables below come from ``signoff
sim signoff/refbuf.toml noise --schematic`` on the cells of commit
c9ecf73, every block from its schematic. The first gives the output
density in nV/rtHz at tt and low_current (lc), the second the rms output
noise of each group in uV.

================  ==========  ==========  ===========  ===========
Group             tt, 10 Hz   lc, 10 Hz   tt, 100 kHz  lc, 100 kHz
================  ==========  ==========  ===========  ===========
divider           97.4        92.8        33.5         30.2
input pair        260.6       241.8       12.5         14.4
folding sources   680.8       712.1       19.8         24.4
NMOS mirror       481.2       495.2       13.0         15.6
cascode bias      262.0       252.7       8.0          9.3
current source    64.0        54.7        6.0          6.8
PMOS cascodes     30.4        27.3        0.7          0.7
tail              26.2        27.7        0.6          0.8
total             920.2       942.2       44.0         45.7
================  ==========  ==========  ===========  ===========

================  ============  ============  ============  ============  ============
Group, in band    tt            slow_cold     fast_hot      low_current   high_current
================  ============  ============  ============  ============  ============
divider           0.84          0.83          0.85          0.83          0.75
input pair        1.96          1.91          2.19          1.82          2.38
folding sources   5.12          5.49          4.74          5.36          4.80
NMOS mirror       3.62          3.86          3.18          3.73          3.29
cascode bias      1.97          2.56          1.44          1.90          1.65
current source    0.48          0.56          0.32          0.41          0.35
total             6.93          7.50          6.35          7.10          6.55
total, wideband   39.9          39.0          42.5          38.6          42.4
================  ============  ============  ============  ============  ============

The wideband row of 50 uV is met at 20 pF at every corner, with the
divider's share at 17 to 21 uV behind the vmid filter. The in-band row of
3 uV is not. Flicker noise of the 4.5 um PMOS folding sources gives 4.7 to
5.5 uV, and the NMOS mirror and the input pair add 3.2 to 3.9 uV and 1.8
to 2.4 uV. On the schematic the worst corner was 7.42 uV (low_current)
before the rebias and is 7.50 uV (slow_cold) after it: the 2 um input pair
took noise off, while the 5 um mirror, shorter than the 10 um one before,
and the larger current of sources that must exceed the whole tail gave it
back. Three attempts to lower it are kept in Reference buffer design
failures, section 6. The best, 10 um folding sources with a faster vbp
line, reached 4.2 to 5.1 uV but raised READY before VOUT had settled at
WAKE_CYCLES 0, so the row stands unmet in signoff/pending with the figure
of this design.

The table below refers VOUT's noise at slow_cold, the worst corner in
band (fresh-clone CI run of section 5, extracted), to
the electrodes of an ECG front end of gain 1, 10 and 100 in front of the
ADC, beside the kT/C noise of the 20 pF sampling node itself (14.4 uV rms
at 27 °C, 15.7 uV at 85 °C), which a sample takes as well.

==============  ==================  ==================  ==================
Front-end gain  VOUT in band, at    VOUT wideband, at   kT/C of 20 pF at
                the electrodes      the electrodes      85 °C, at the
                                                        electrodes
==============  ==================  ==================  ==================
1               7.50 uV             38.9 uV             15.7 uV
10              0.750 uV            3.89 uV             1.57 uV
100             0.0750 uV           0.389 uV            0.157 uV
==============  ==================  ==================  ==================

7 vmid filter, precharge and kickback
=====================================

The divider's midpoint carries 10.6 pF of MIM. The lower half (5.05 pF)
goes to VSS and the upper half (5.59 pF) to the divider's top, which the
supply switch ties to VDDA when enabled, so that supply ripple reaches vmid
as half of VDDA at every frequency. In power-down an NMOS pulls the top to
VSS, so the top, vmid and both halves rest at VSS, also after a power-down
of a few microseconds. When the switch closes, the two halves divide the
step on the top and vmid lands near 0.5·VDDA within nanoseconds, with no
timer. The divider then removes the rest with its own time constant, 0.8
to 1.9 us over the corners, so vmid settles to the divider's own ratio,
mismatch included. The upper half is 0.54 pF larger than the lower one, a
little less than the charge that the legs, the input pair's gates and the
wiring take from vmid, so vmid lands a few millivolts low and the lift from
the input pair's gate charge at the end of the slew takes part of it back.
The divider's own mismatch is about 0.33 mV of sigma at vmid, from rhigh's
matching of 5 %·um on 3960 um² of body in each leg.

The kick bench (benches/kick.sp) wakes the core, lets it settle for
29.5 us, and then joins a 2 pF sampling capacitor to VOUT through a
transmission gate for 1 us every 10 us. Its clocks come from kit buffers
through 10 kOhm. Between samples an NMOS switch resets the capacitor to
VSS. With the parameter reset_vdda set to 1, a PMOS switch driven from an
inverter on VDDA resets it to VDDA instead, so that the kick lifts VOUT
rather than pulling it down. Only the last of four sampling periods is
judged, so that what the earlier kicks leave on vmid is part of each
figure. Recovery is the time from the switch closing until VOUT stays
within 0.1 % of its final value, and the project holds it to at most
1.5 us at every corner with the reset to VSS.

Two more figures describe what the ADC samples, with either reset. The
error at opening is VOUT minus its final value, signed, at the instant the
switch opens after 1 us of track. The track time is the time from the
switch closing after which VOUT stays within 0.1 % of its final value
while the capacitor is still joined, which is the track phase that a
sample within 0.1 % needs. It is read on a fifth track phase of 3 us,
10 us after the judged one and after a reset like every other, and the
bench prints no track time if VOUT is still outside the band when that
phase ends. The
rows kick_open_error and kick_track give these figures with the reset to
VSS, and kick_open_error_vdda and kick_track_vdda with the reset to VDDA.
They have no limit and gate nothing. The table below is written by
scripts/datasheet_figures.tcl from the sign-off run named in its header,
with refbuf_ota and refbuf_cbias extracted.

.. include:: figures_kick.rst

The bench also reads vmid 50 ns after en_a (landing) and 8 us after en_a
(residue, about when READY rises with WAKE_CYCLES = 0), both against its
settled value, and the largest excursions of VOUT while the switch is
closed and of vmid after it closes. These figures are printed in the
bench's log and held by no row. The table below gives them, with the
recovery, from the logs of the fresh-clone CI run of section 5 (reset to
VSS, refbuf_ota and refbuf_cbias extracted).

============  ========  ==========  ==========  ===========  ==========
Corner        vmid      vmid        VOUT kick   vmid kick    Recovery
              landing   residue     (mV)        (mV)         (us)
              (mV)      (mV)
============  ========  ==========  ==========  ===========  ==========
tt            -22.74    -0.005      50.94       0.478        0.794
slow_cold     -17.03    0.217       43.13       0.320        1.103
fast_hot      -29.67    -0.001      55.02       0.886        0.465
low_current   -16.41    -0.056      46.90       0.327        1.205
high_current  -25.94    0.001       44.11       0.728        0.494
============  ========  ==========  ==========  ===========  ==========

vmid now lands 16 to 30 mV low, against 4 to 11 mV before the rebias,
which doubled the input pair's gate area. The filter's upper half was
trimmed for the earlier pair. The residue still decays with the divider's
time constant, and the wake-up rows hold at every corner and load
(section 5). With the reset to VDDA the same run gives recoveries of 0.49
to 1.22 us at four corners, but 8.50 us at fast_hot: the kick lifts vmid
by 0.71 mV there, more than the 0.66 mV band, and VOUT follows it back
with vmid. No row holds the recovery with the reset to VDDA. The track
time of that setting, which the ADC needs, is 0.41 us at fast_hot (table
above).

8 Loads and mismatch
====================

The rows at 5 and 30 pF, ready_after_settle_30p among them, and the
wake-up rows over mismatch run on the analog core alone
(benches/wake_core.sp), because a whole-macro wake run takes several CPU
minutes and a core run 40 to 65 s. That deck drives en_a and fast_a
through kit buffers on VDDD at the CLK edges that the RTL gives for the
same EN, and places READY at the edge on which the RTL, replaying the
measured bias_ok, raises it, 0.235 ns later as in the macro. The table
below compares both decks at tt with 20 pF on the landed design, the whole
macro from the fresh-clone CI run of section 5 and the core from ``signoff
sim signoff/refbuf.toml wake_core --corner tt --samples 0 --at cload=20p
--at wake_cycles=0,15`` at commit 81e50ed, whose cells and core deck are
those of the CI run, with the OTA and cascode bias generator extracted in
both. The core deck gives every time within 0.5 ns of the macro's and the
overshoot within 0.0001 percentage points.

===============  ===========  ===========  ========  ==========
Figure           WAKE_CYCLES  Whole macro  Core      Difference
===============  ===========  ===========  ========  ==========
settle_us        0            5.69399      5.69436   +0.37 ns
ready_us         0            9.98437      9.98431   −0.06 ns
ready_margin_us  0            4.29037      4.28995   −0.42 ns
overshoot_pct    0            0.0000       0.0000    0.0000
settle_us        15           5.56330      5.56285   −0.45 ns
ready_us         15           18.9844      18.9843   −0.1 ns
ready_margin_us  15           13.4211      13.4215   +0.4 ns
overshoot_pct    15           0.09647      0.09645   −0.0000
===============  ===========  ===========  ========  ==========

The two decks were compared once more at the condition of
ready_after_settle_30p (low_current, 30 pF, WAKE_CYCLES = 0, VDDA at
1.32 V) with ``signoff sim`` of the wake and wake_core benches on the cells
of commit ee407dc, OTA and cascode bias extracted. VOUT settled at
7.5802 us in the macro and 7.5801 us on the core, READY rose at 9.9841 and
9.9842 us, and both gave a margin of 2.404 us.

The rows overshoot_load, settle_load and ready_margin_load hold the wake-up
at 5 and 30 pF with WAKE_CYCLES 0 and 15 at every corner, and
settle_mismatch and ready_margin_mismatch hold it over 30 mismatch samples
at tt with WAKE_CYCLES 0. At slow_cold with WAKE_CYCLES 0, READY was seen
to rise before VOUT had settled in some mismatch samples at 20 and 30 pF,
more often when EN had been low for under 1 us before the enable. This
case (Q3) is open and has no row yet. Each folding source gives more than
the whole tail, so each folded branch carries more than half of its source
at every crossing, and a mismatch of the source, its tail half and the
cascode bias references leaves the folding node above its clamp while the
pair slews.
Each loop and error row over mismatch runs where its figure is tightest,
30 fixed-seed samples each: gain_mismatch at high_current and fast_hot,
where the stack has the least headroom, ugb_mismatch at low_current, the
lowest bias, error_mismatch at low_current and fast_hot, and pm_mismatch
at fast_hot with 5 pF and the fast leg on. Their figures are in the table
of section 5.

``make mismatch`` runs the offset bench over 300 fixed-seed samples at tt
and at low_current, outside CI, and writes its table with every sample
outside ±6 mV to Reference buffer output error over mismatch samples. Its
run at commit 8e0f6c0 gave a sigma of 0.62 mV at tt and 0.65 mV at
low_current, errors from -1.41 to +2.70 mV, and no sample outside ±6 mV.

9 Real-number model
===================

model/refbuf_core_model.sv models refbuf_core for system simulation. Its
ports are those of the core, with VDDA and VOUT as reals and the VDDA
current as a third real output. It advances in 5 ns steps and follows the
equations below.

========================  =====================================================
Behaviour                 Equation or event
========================  =====================================================
Bias start                current up T_START_US after en_a, bias_ok after
                          T_BIAS_OK_US
OTA start                 VOUT driven T_DRIVE_US after the current is up
Divider                   vmid lands at 0.5·VDDA + LAND_MV on the rise of
                          en_a, and the residue decays with TAU_DIV_US
Loop                      VOUT approaches vmid + ERROR_MV (+ FAST_STEP_MV
                          with fast_a) with TAU_NORMAL_US or TAU_FAST_US
Slew                      at most SLEW_NORMAL_VUS or SLEW_FAST_VUS
End of slew               vmid moved once by KICK_MV
Fast leg off              VOUT steps by FAST_OFF_MV when fast_a falls
Supply current            IDD_ON_UA, plus IDD_FAST_UA with fast_a, IDD_PD_NA
                          in power-down
Power-down                VOUT and vmid pulled to VSS with TAU_PD_NS and
                          TAU_DIV_US
========================  =====================================================

The model bench measures every parameter on the transistors of its corner
in two decks (benches/model), runs the model with the sequencer RTL in
Icarus, runs the transistor wake-up at WAKE_CYCLES = 0 once more, and
compares the time from en_a to the first entry of VOUT into ±0.1 % of its
final value. WAKE_CYCLES = 0 is used because the time then depends on the
model's start, divider, slew and bandwidth alone.

core_steps gives the first phase 25 us, because the vmid residue decays
with up to 3.7 us over the corners, and stops if the residue left at the
start of its settled window is above 20 uV. The divider's parameters come
from vmid in that phase. TAU_DIV_US is the time for the residue to fall to
1/e of itself, from 1 us after the end of the slew. LAND_MV is vmid when
the bias current reaches 90 %, before the OTA's gates draw on vmid, taken
back to en_a along that decay. KICK_MV is the residue at the end of the
slew, from the decay taken back to that point, less the landing decayed to
it. The slew ends where the model's does, one slew rate times
TAU_NORMAL_US under the settled value. core_fast gives the slew with the
fast leg on, and core_steps the step when the fast leg turns off.

The table below gives the parameters at three corners from ``make
model-params`` (``signoff sim signoff/refbuf.toml model --corner
tt,slow_cold,fast_hot -j 3``) on the tree of commit aca4bde, with the OTA
and cascode bias generator extracted. These are the sets in model/params,
which the sequencer bench uses.

=================  ==========  ==========  ==========
Parameter          tt          slow_cold   fast_hot
=================  ==========  ==========  ==========
T_START_US         0.5250      1.113       0.2169
T_DRIVE_US         0.4329      0.7883      0.0000
T_BIAS_OK_US       0.4982      0.9287      0.1965
LAND_MV            -7.907      -4.882      -13.12
TAU_DIV_US         1.344       1.948       0.9041
TAU_NORMAL_US      0.1455      0.2038      0.0854
TAU_FAST_US        0.0922      0.1349      0.0554
SLEW_NORMAL_VUS    0.4189      0.2776      0.7954
SLEW_FAST_VUS      0.5500      0.3472      1.054
KICK_MV            2.591       2.854       3.759
ERROR_MV           -0.1493     0.4310      -0.8236
FAST_STEP_MV       0.3783      0.3487      0.5555
FAST_OFF_MV        -2.056      -1.656      -3.608
IDD_ON_UA          27.31       18.33       52.04
IDD_FAST_UA        10.50       6.902       20.73
IDD_PD_NA          3.171       0.2392      91.79
TAU_PD_NS          59.39       88.93       48.42
=================  ==========  ==========  ==========

The next table gives the wake-up figures of the same run at tt.

==========================================  ======  ===========
Figure                                      Model   Transistors
==========================================  ======  ===========
en_a to VOUT within 0.1 % (us)              2.794   3.050
Time error (%), limit 10                    8.41
en_a to VOUT within 0.1 % for good (us)     2.794   3.784
Settled VOUT minus 0.5·VDDA (mV)            -0.149  -0.149
Slew, 20 to 60 % of VOUT (V/us)             0.419   0.419
Enabled VDDA current (uA)                   27.31   27.31
==========================================  ======  ===========

The time error was 7.09 % at slow_cold (4.315 us against 4.645 us) and
6.95 % at fast_hot (1.471 us against 1.581 us). The settled value, slew and
current agree closely because the model takes them from the core decks of
the same corner, and the wake-up differs from those decks only in what
drives en_a. The wake-up is set by the vmid residue and by the lift of
vmid at the end of the slew. At tt the transistors leave the band once
more after their first entry and settle for good 0.73 us later, which the
model does not show, so the model settles for good 26 % early there. The
model is not meant for the overshoot or for vmid during the slew.

10 Sequencer verification
=========================

The sequencer is verified in three ways. The seq bench runs
rtl/refbuf_seq.sv around the model in Icarus, checks every en_a, fast_a and
READY edge against a cycle-exact reference, and checks at every rise of
READY that VOUT is within 0.1 % of its final value. It runs once with each
parameter set of model/params (tt at 1.20 V, slow_cold at 1.08 V and
fast_hot at 1.32 V). VDDD is no model parameter, because the logic supply
changes only gate delays, which the flow's slow and fast timing covers. The
cases are listed in the table below.

==============================  ===================================================
Case                            Check
==============================  ===================================================
Reset with unknown inputs       no unknown output on any clock edge after RST_N
WAKE_CYCLES 0 to 15             edges on the planned cycles, VOUT settled at READY
EN toggled                      before en_a, during the fast phase, before READY
CLK stopped after EN falls      outputs clear at once and stay low, VOUT at VSS
bias_ok late                    READY waits for the window after bias_ok
bias_ok never                   READY stays low with en_a high
bias_ok lost with READY high    READY falls within two cycles, then recovers
RST_N during and after wake-up  outputs clear, next wake-up is checked
==============================  ===================================================

The same RTL testbench of tests/refbuf_seq_tb.sv also runs on the
synthesised netlist in the unit tests. The wake bench runs the synthesised
netlist as kit transistor cells at every corner, and its post script fails
any edge that leaves the clock cycle that the RTL predicts.

The stock OpenROAD flow takes the sequencer from RTL to a routed, filled
layout by flow/flow_bench.tcl, with the slow and fast Liberty corners, a
5 % derate on cells and nets and a 1 MHz clock. EN and RST_N act only
through the asynchronous clear, bias_ok enters a two-flop synchroniser and
WAKE_CYCLES is static while EN is high, so these inputs and the three
outputs carry only a bound of 10 ns or a false path (flow/refbuf_seq.sdc
gives the reason beside each). Each corner is timed alone on the routed
design with the flow's extraction. The table below gives the results of the
run of section 5.

=================================  ======  ========
Figure                             Value   Limit
=================================  ======  ========
Route and antenna violations       0       0
Setup slack, slow corner (ns)      8.942   ≥ 0
Hold slack, slow corner (ns)       0.322   ≥ 0
Setup slack, fast corner (ns)      9.554   ≥ 0
Hold slack, fast corner (ns)       0.135   ≥ 0
=================================  ======  ========

The setup slack is set by the 10 ns bounds on the ports. Paths between
registers have about 998 ns. The same run gave seq.failures 0,
seq.wake_cases 48 (16 settings at each of three parameter sets) and
seq.unknown_outputs 0.

The core is 100.32 by 102.06 um because the platform's power ring needs
100 um, so the cells use 14 % of it.

11 Planted faults
=================

Each planted fault is a slip that a designer could make, kept as a patch in
tests/faults that sign-off applies to a copy of the project. Every one must
turn a passing check into a failing one. The table below gives them with
the check that caught each in the run of section 5.

====================  ================================  ===========================================
Fault                 Slip                              Caught by
====================  ================================  ===========================================
startup_injector      start-up injector on the mirror   startup_parked: 29.8 us against 10 us
                      gate instead of n1
divider_slip          one lower divider segment drawn   function_tt: 18.74 mV against 4 mV, now
                      at 260 um instead of 206 um       aimed at error_mismatch (see below)
ota_mirror_drain      an XMM1 finger placed in a slot   LVS of the OTA's own configuration
                      of XMM2 in the OTA layout
seq_ready_early       READY decoded one count early     seq_bench: 30 failures against 0
seq_bias_window       bias_ok window of 4 cycles        seq_bench: 66 failures against 0
                      instead of 6
====================  ================================  ===========================================

The divider slip also moves the model. On a copy with the patch applied the
model bench at tt measured ERROR_MV of 18.74 mV against -0.28 mV,
so the model's settled value moves with the circuit.

The faults check reruns the named row at each of its corners, and
function_tt is a whole-macro wake-up, so the divider slip is now aimed at
error_mismatch, which judges the same error in 30 short offset runs at
low_current. The shift of about 17 mV takes every sample that lies within
±6 mV without the slip outside that window. error_sigma cannot catch the
slip, because the shift is the same in every sample. On copies of the tree with the cells
of commit ee407dc, OTA and cascode bias extracted, ``signoff sim
signoff/refbuf.toml offset --corner low_current --samples 4`` gave the
figures below.

==========  ===================  ===========
Tree        error_mv (mV)        error_sigma
==========  ===================  ===========
clean       -0.421 to 0.694      0.497 mV
patched     16.663 to 17.776     0.495 mV
==========  ===================  ===========

12 Layout
=========

refbuf_ota and refbuf_cbias are drawn by short Magic Tcl scripts from the
kit's device generators, one finger per call, in rows wired by metal1 stubs
and metal2 tracks. Both pass the kit's DRC deck and match their schematics
in LVS in the same CI run. In the OTA the input pair is interleaved over
two rows, and the tail, the folding sources (four rows of 20 fingers, one
half in each row), the PMOS cascodes, the fast-leg sources and the mirror
(two rows with the halves swapped) are each in common centroid, all with
dummies at the row ends. The thick-oxide NMOS cascode (64 fingers of 6 um by
1 um) and the fast-leg share switch have rows of their own inside the
thick-oxide marker, with a thick-oxide substrate tie strip. In
refbuf_cbias every reference is drawn from units of the finger that copies
it. The NMOS row holds the reference on iref and its four sinks,
interleaved and mirror-symmetric about its centre, with the thick-oxide
sink switches in a row of their own. The vbpl diode and the vbcn source
alternate in pairs over two PMOS rows in common centroid, and the vbp
diode is interleaved with its vbnf copy (p1 p4 p1 p4 p1) between dummies.

The benches simulate each drawn block from Magic's extraction with every
group of parallel fingers that share model, size and nets merged into one
device with their junction areas summed (scripts/merge_fingers.tcl, run by
``make layout``). With one PSP instance per finger the OTA had 368
instances, and in power-down the 80 folding-source fingers held Newton to
19 iterations a time point, so that the core wake deck crawled at every
logic edge. Merged, it has 36, as many as the schematic, and every
parasitic capacitor is kept.

The project measures two of the kit's rules on each drawn block with its
own script (scripts/layout_rules.tcl), beside the kit's deck. The table
below gives its figures on the layouts of the CI run of section 5.

============  ==============  ===================  =============================
Block         N+ areas, ties  Farthest point (um)  Wide-metal spacing violations
============  ==============  ===================  =============================
refbuf_ota    228, 8          8.35                 0
refbuf_cbias  33, 3           7.03                 0
============  ==============  ===================  =============================

LU.b allows 20 um. Run on shapes of known answer, the kit's deck was seen to
code both rules only in part: it passes an N+ area whose nearest point lies
within 20 um of a tie while its far end does not, it counts an uncontacted
p+ area as a tie, and its wide-metal spacing checks miss a wide neighbour
and notches inside one wide shape. The project's script judges all of
these.

.. image:: plots/refbuf_ota.png

.. image:: plots/refbuf_cbias.png

The two plots are rendered from the GDS of the run by scripts/layout_png.py.

13 Area
=======

refbuf_ota and refbuf_cbias are drawn, and the sequencer's cells come from
the stock flow. refbuf_div, refbuf_ibias and refbuf_park are not drawn yet,
so their areas are estimates by scripts/area_estimate.tcl. Each device
counts with 0.5 um on every side, and the sum is scaled by the larger ratio
of drawn area to device area of the two drawn blocks (6.2 for the OTA, 5.9
for refbuf_cbias). The estimate is therefore on the high side for the
divider, whose long rhigh strips pack more densely than the OTA's guarded
rows. It leaves out the divider's 7090 um² of MIM, which the plan places
over the devices. The table below gives the areas of the run of section 5.

.. include:: area.rst

The macro's estimate leaves out the spacing between the blocks and their
guard rings.

14 Crossings
============

Every short bench and the saturation margin deck were run once at the 40
crossings of MOS corner, temperature, VDDA and passives that the
specification's ranges allow, and the wake bench at eight of them, by
``make crossings`` on the landed design. The results, failures included,
are kept in Reference buffer results at crossings. Every row of the short
benches held at all 40 crossings. The start-up deck printed 0 us at
ss_0c_1v08_wcs, where its operating point with the presets fell back to a
running loop, which the deck's present options mend. The margin deck gave
52.2 mV or more and a branch share of 51.4 % or more. 23 of the 24 wake
runs converged and met every wake row, and the one that stopped, at
fs_0c_1v32_bcs with the step control then eased to 3 fC, is repeated there
with the deck's 1 fC.
