==================================================
fumrefbuf mid-supply reference buffer, IHP SG13G2
==================================================

1 Description
=============

fumrefbuf holds 0.5·VDDA on a 5 to 30 pF ADC sampling node. It draws a few
microamperes from VDDA when enabled and only leakage in power-down, and it
raises READY once VOUT has settled after EN. It runs from 1.08 to 1.32 V on
VDDA and on an independent logic supply VDDD, over 0 to 85 °C, on sg13_lv
devices only.

An rhigh divider of two 2 MOhm legs halves VDDA. A single-stage
folded-cascode OTA with an NMOS input pair in weak inversion follows it in
unity gain. Its output node is the dominant pole, so the load capacitor
compensates the loop. The bias comes from a threshold-referenced current
source, I = VGS/R on rhigh, whose reference device is sized for a VGS of
at least 0.45 V at tt. Its current is 0.47 uA at tt and spans 0.36 to
0.80 uA over the five corners (schematic, section 5). A wide-swing cascode
generator turns this current into the OTA's bias lines. A
second tail leg doubles the tail, the folding sources and the folded
branches together during the first WAKE_CYCLES clock cycles, so that the
output slews twice as fast while the non-dominant poles keep their distance
from the unity-gain frequency.

2 Pins
======

The pins of the macro are listed below.

================  ==========  ==============  ==============================================
Pin               Type        Domain          Function
================  ==========  ==============  ==============================================
VDDA              supply      1.08 to 1.32 V  analog supply
VDDD              supply      1.08 to 1.32 V  logic supply, independent of VDDA
VSS               ground                      common ground and substrate
VOUT              output      VDDA            0.5·VDDA into 5 to 30 pF, VSS in power-down
CLK               input       VDDD            1 MHz
RST_N             input       VDDD            asynchronous reset, active low
EN                input       VDDD            enable; low clears the sequencer at once
WAKE_CYCLES[3:0]  input       VDDD            fast-charge cycles, static while EN is high
READY             output      VDDD            high only while VOUT is settled
================  ==========  ==============  ==============================================

Every sequencer output is low in power-down, so a dead VDDD or an asserted
RST_N parks the analog core.

3 Blocks
========

Each analog block is one SPICE subcircuit in cells/. The table gives the
ports and the role of each.

============  ==============================================================  =======================================================
Block         Ports                                                           Function
============  ==============================================================  =======================================================
refbuf_div    vdda vss en enb vmid                                            rhigh legs of 4 x 206 um each, PMOS switch at the top
refbuf_ibias  vdda vss en enb iref bias_ok n1 ng                              VGS/R loop, start-up branch, iref output, bias_ok flag
refbuf_cbias  vdda vss en enb iref vbn vbcn vbp vbcp vbnf vbpf                wide-swing cascode bias lines
refbuf_ota    vdda vss en enb vp vn vout vbn vbcn vbp vbcp vbnf vbpf fast     folded-cascode OTA with fast leg and inner-node clamps
              fastb
refbuf_park   vdda vss en_a fast_a en enb fast fastb vout iref vbn vbcn vbp   VDDA-level control buffers, clamps on vout, iref and
              vbcp vbnf vbpf                                                  every bias line
refbuf_core   vdda vss en_a fast_a vout bias_ok                               the five blocks with estimated wire loads
refbuf_seq    clk rst_n en wake_cycles_0..3 bias_ok en_a fast_a ready vddd    wake-up sequencer on sg13g2_stdcell
              vss
============  ==============================================================  =======================================================

The current source brings its local loop out on n1 and ng, which
refbuf_core joins, so that the stability bench can break the loop with a
probe. The OTA takes en and enb for the clamps on its tail, folding and
mirror nodes. refbuf_core also exists as refbuf_loop with the OTA's
inverting input on a port of its own, for the loop bench.

bias_ok compares the I·R drop across the loop resistor with the threshold
of a detector device fed by 0.3 of the loop current. Both sides scale as
VGS/R, so the flag trips at a fixed fraction of the final current rather
than at a share of whatever current flows. Section 5 gives the trip points,
0.56 to 0.83 of the final current over the five corners in the schematic.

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

5 Figures
=========

The figures below are schematic results of the CI run of .ci/run on a fresh
clone on 2026-12-25 (``signoff run signoff/refbuf.toml`` from ``make
test``). A row that runs several settings gives its worst one. The five
corners are those of the locked limits: tt, slow_cold (ss MOS, 0 °C,
1.08 V), fast_hot (ff MOS, 85 °C, 1.32 V), low_current (ff MOS, wcs
passives, 85 °C) and high_current (ss MOS, bcs passives, 0 °C). The last
two pair the MOS and passive corners in the directions meant to give the
lowest and the highest bias current. In this design low_current does give
the lowest, but fast_hot gives a higher current than high_current.

====================================  ======  =========  ========  ===========  ============  ===========
Figure                                tt      slow_cold  fast_hot  low_current  high_current  Limit
====================================  ======  =========  ========  ===========  ============  ===========
VOUT error after READY (mV)           0.31    0.22       0.75      0.51         0.33          ≤ 4
EN to VOUT settled (us)               16.74   6.90       16.75     16.98        4.55          ≤ 20
EN to READY (us)                      18.20   18.20      18.20     18.20        18.20         ≤ 20
READY after VOUT settled (us)         1.46    2.30       1.46      1.23         4.66          ≥ 0
OTA gain (dB)                         66.3    67.1       60.4      64.0         63.9          ≥ 60
Unity-gain bandwidth, 20 pF (kHz)     781     617        1037      563          1010          ≥ 500
Phase margin, 5 to 30 pF (°)          77.5    79.7       74.4      77.2         77.6          ≥ 60
Ripple rejection at 1 kHz (dB)        59.9    57.5       63.0      57.7         62.0          ≥ 40
Power-down current (nA)               1.4     0.1        51.4      46.9         0.1           ≤ 100
Start-up from ground (us)             0.75    0.64       0.75      1.09         0.35          ≤ 10
Start-up from supply (us)             0.76    0.67       0.75      1.09         0.34          ≤ 10
Current after 1 ms ramp / normal      1.00    1.00       1.00      1.00         1.00          0.9 to 1.1
Bias current (uA)                     0.467   0.364      0.803     0.361        0.716
Current source phase margin (°)       92.2    90.9       101.3     103.9        94.6          ≥ 45
bias_ok rise, current / normal        0.74    0.83       0.57      0.58         0.79          0.5 to 0.9
bias_ok fall, current / normal        0.71    0.78       0.57      0.56         0.76          0.3 to 0.9
====================================  ======  =========  ========  ===========  ============  ===========

The enabled VDDA current is 16.05 uA at tt, under the 30 uA limit and over
the 15 uA stretch target. The offset from divider and OTA mismatch has a
sigma of 1.75 mV over 30 samples at tt (limit 4 mV, untrimmed). With
30 pF, WAKE_CYCLES = 0 and VDDA at 1.32 V, READY rises 1.59 us after VOUT
has settled at low_current.

With WAKE_CYCLES of 8 or more, the settling time follows the end of the
fast-charge phase at tt, fast_hot and low_current, because turning the
second tail leg off moves VOUT by more than 0.1 % once more. READY still
rises at least 1.2 us later. The bias current spans 0.36 to 0.80 uA, so the
OTA's bandwidth and slew rate vary by about the same factor of 2.2.

6 Area
======

The OTA and the cascode bias generator are not drawn yet, so no area is
given. The synthesised sequencer maps to 67 cells with 1179 um2 of cell
area (Yosys statistics of syn/refbuf_seq.tcl).
