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
at least 0.45 V at tt. Its current is 0.466 uA at tt and spans 0.363 to
0.812 uA over the five corners (schematic current source, startup bench of
the run in section 5). A wide-swing cascode
generator turns this current into the OTA's bias lines. Each cascode line
comes from a replica of its cascode standing on an rhigh segment, so the
drop across the folding sources and the NMOS mirror is I·R, which follows
the reference VGS over process and temperature. A second tail leg adds half
of the tail, folding-source and folded-branch currents during the first
WAKE_CYCLES clock cycles, so that the output charges faster while the
non-dominant poles keep their distance from the unity-gain frequency. Two
clamps hold the folding nodes while the input pair slews, which keeps the
conducting input device in saturation and the wake-up overshoot small.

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
refbuf_ota    vdda vss en enb vp vn vout vbn vbcn vbp vbcp vbnf vbpf fast     folded-cascode OTA, fast leg, slew and inner-node clamps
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

5 Figures
=========

The figures below come from the fresh-clone CI run of .ci/run on
2026-12-25 at commit 2dba8a3 (``signoff run signoff/refbuf.toml`` from
``make test``, 1264 s of wall time on 8 cores). In every bench refbuf_ota
and refbuf_cbias are simulated from their extracted layouts (capacitance
only) and refbuf_div, refbuf_ibias and refbuf_park from their schematics
with estimated wire loads. The sequencer runs as kit transistor cells. A
row that runs several settings gives its worst one at each corner. The five
corners are those of the locked limits: tt, slow_cold (ss MOS, wcs passives,
0 °C, 1.08 V), fast_hot (ff MOS, bcs passives, 85 °C, 1.32 V), low_current
(ff MOS, wcs passives, 85 °C, 1.08 V) and high_current (ss MOS, bcs passives,
0 °C, 1.08 V). In the wake runs EN rises 20 ns after a rising CLK edge, the
phase that delays the synchroniser most.

.. include:: figures.rst

The enabled VDDA current is 16.53 uA at tt, under the 30 uA limit and over
the 15 uA stretch target. In the same run the drawn blocks' own
configurations give a pair offset sigma of 0.852 mV over 30 samples of the
extracted OTA (limit 4 mV), and an OTA gain of at least 68.58 dB with the
extracted cascode bias generator (limit 60 dB).

With WAKE_CYCLES of 8 or 15, VOUT settles only after the fast leg turns
off, because that step moves VOUT by 0.99 mV at tt and 0.66 to 1.52 mV at
the other corners, outside the 0.1 % band (wake figure fast_off_step_mv of
the same run). READY still rises at least 1.45 us after VOUT has settled.
With WAKE_CYCLES = 0, VOUT settles 4.3 to 8.2 us after EN. The bias current
spans a factor of 2.2 over the corners, and so do the OTA's bandwidth and
slew rate.

6 Layout
========

refbuf_ota and refbuf_cbias are drawn by short Magic Tcl scripts from the
kit's device generators. Both pass the kit's DRC deck and match their
schematics in LVS in the same CI run. In the OTA the input pair is
interdigitated in one row with the two halves mirrored about the centre,
and the tail, the folding sources, the cascodes and the mirror are each in
common centroid, all with dummies at the row ends. In refbuf_cbias the
NMOS mirror on iref and the PMOS mirror on vbp use the unit fingers of the
OTA's tail (1 um) and folding sources (2 um), mirror-symmetric about their
axis with end dummies. Their one-unit devices flank the axis, because a
narrower finger would change the mirror ratios across the two blocks.

The project measures two of the kit's rules on each drawn block with its
own script (scripts/layout_rules.tcl), beside the kit's deck. The table
below gives its figures in the same CI run.

============  ==============  ===================  =============================
Block         N+ areas, ties  Farthest point (um)  Wide-metal spacing violations
============  ==============  ===================  =============================
refbuf_ota    94, 6           6.35                 0
refbuf_cbias  13, 1           12.17                0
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

7 Area
======

The table below gives the area of each block in the same CI run.

============  =================  =========================================
Block         Area (um2)         Source
============  =================  =========================================
refbuf_ota    3358               drawn, figure refbuf_ota.area_um2
refbuf_cbias  1119               drawn, figure refbuf_cbias.area_um2
refbuf_seq    1179               cell area, Yosys statistics of synthesis
============  =================  =========================================

refbuf_div, refbuf_ibias and refbuf_park are not drawn yet, so no area of
the whole macro is given.

8 Crossings
===========

Every block's shortest bench was run once at the 40 crossings of MOS
corner, temperature, VDDA and passives that the specification's ranges
allow, and the wake bench at eight of them. The results, failures
included, are kept in Reference buffer results at crossings. Two failures
found there were mended in the design: the open-loop gain fell to 45.4 dB at
ss, 85 °C, 1.08 V with bcs passives, and the current source's local loop
lost its gain at the same crossing.
