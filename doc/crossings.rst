=====================================
Reference buffer results at crossings
=====================================

1 Crossings
===========

The five corners of the sign-off limits pair the process, supply and
temperature in fixed ways. The specification's ranges also allow every
other pairing, so each block's shortest bench is run once, outside CI, at
every crossing of the following:

* MOS corner tt, ss, ff, sf and fs,
* 0 and 85 °C,
* VDDA at 1.08 and 1.32 V,
* rhigh and MIM both at bcs or both at wcs,

with VDDD at the other end of its range from VDDA. A corner is named after
these four choices, for example ss_85c_1v08_bcs. ``make crossings`` writes
the 40 corners into build/crossings/crossings_refbuf.toml, which includes
signoff/refbuf.toml, and into crossings_refbuf_margin.toml, which includes
signoff/refbuf_margin.toml, so the benches, rows and netlists are the
sign-off ones: refbuf_ota and refbuf_cbias come from their extracted
layouts with merged fingers and the other blocks from their schematics.
Mismatch rows are left out, because they run at their own corners.

2 Short benches
===============

The table below gives, at each crossing, the worst value of each row's
figure over the bench settings. It comes from the run of ``make
crossings`` on 2026-12-26 at commit 81e50ed, on the rebiased OTA and cascode
bias generator (loop, psrr, pd, startup, bias_loop and biasok benches,
extracted OTA and cascode bias, the other blocks schematic). The tree held
edits to documents only while it ran, which the table's header marks as
dirty. Every row was met at all 40 crossings in that run.

.. include:: crossings_short.rst

The lowest margins are the open-loop gain of 64.36 dB with the fast leg on
at sf_85c_1v08_bcs, the high_current corner (1.4 dB over gain_margin's
63 dB), the unity-gain bandwidth of 599.5 kHz at ff_0c_1v08_wcs, the
low_current corner, the phase margin of 66.05 degrees at ff_85c_1v32_bcs
with 5 pF and the fast leg on, the power-down current of 42.7 nA at
ff_85c_1v32_wcs against idd_pd_margin's 50 nA, and the rise of bias_ok at
0.503 of the normal current at ff_85c_1v32_wcs, against a floor of 0.5.
In that run the start-up deck still ran with the default gmin and abstol,
and at ss_0c_1v08_wcs its operating point with the presets fell back to a
running loop, so the start-up columns print 0 there. With the deck's
present options the slow_cold corner, the same crossing, gives 1.20 us
from ground and 3.29 us from the supply (Reference buffer design failures,
section 8).

Saturation margin
-----------------

The margin deck (signoff/refbuf_margin.toml, every block from its
schematic) ran at the 40 crossings in the same ``make crossings``. Its
smallest VDS minus VDSAT over the saturated OTA and bias devices, fast leg
off and on, and its smallest folded branch share are below.

.. include:: crossings_margin.rst

The margin is 52.2 mV or more at every crossing, least at
ss_85c_1v08_bcs (the vbcn source), and every folded branch carries 51.4 %
or more of its source, least at fs_85c_1v08_bcs, so each source gives more
than the whole tail everywhere.

3 Wake bench
============

The wake deck ran at the eight crossings below, chosen where the short
benches of the earlier design gave the lowest bias current, gain,
bandwidth or supply, for WAKE_CYCLES 0, 8 and 15. The 30 pF case of the
row ready_after_settle_30p now runs on the core deck and is left out. The
table comes from the run of ``make crossings`` on 2026-12-26 at commit
5b40c53 (extracted OTA and cascode bias with merged fingers, the other
blocks schematic, the sequencer as kit transistor cells), whose tree held
edits to documents only. 23 of the 24 runs converged, and in every one of
them each edge of en_a, fast_a and READY fell on the RTL's clock cycle and
every wake row held at its limit. The run at fs_0c_1v32_bcs with
WAKE_CYCLES = 0 stopped with "Timestep too small" on clk_f at 16 us, with
the wake deck's step control at 3 fC of charge. The deck now keeps its
1 fC (Reference buffer design failures, section 8), and that run is
repeated below.

.. include:: crossings_wake.rst

The run at fs_0c_1v32_bcs with WAKE_CYCLES = 0 was repeated alone with
``signoff sim build/crossings/crossings_refbuf.toml wake --corner
fs_0c_1v32_bcs --at wake_cycles=0`` at commit 8e0f6c0, with the deck's
1 fC. It converged, both edges fell on their RTL cycles, VOUT settled
4.88 us after EN, READY rose 5.10 us later, the error after READY was
0.37 mV and the overshoot 0.03 %.

The enabled VDDA current, whose row holds at the typical corner only,
reaches 54.1 uA at ff_85c_1v32_bcs, where the bias current is highest and
each folding source carries more than the whole tail.

4 Failures found at the crossings and mended
============================================

The table below lists each failure that a crossing showed, with the run
that showed it. Each is mended in the design and described in
Reference buffer design failures, sections 1 and 8. None was left open.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Crossing and bench
     - Failure
     - Fix
   * - ss_85c_1v08_bcs and eight more, loop bench
     - Open-loop gain from 45.4 dB, under the 60 dB of the gain row, with
       the PMOS output cascode in triode.
     - Cascode lines from replicas on rhigh segments, PMOS cascodes 2 um
       long.
   * - ss_85c_1v08_bcs, bias_loop bench
     - No phase margin printed: the current source's local loop had a
       gain of -24.5 dB at every frequency, because its follower was left
       6 mV of drain.
     - PMOS mirror of the current source four times wider.
   * - fs_85c_1v08_wcs, margin deck on the schematic, during the rebias
     - The folding sources 48.2 mV over VDSAT with the fast leg on, under
       the 50 mV of sat_margin.
     - A sixth of the vbcp replica's current switched in with the fast
       leg (XMRP, XSRP).
   * - fs_85c_1v08_bcs, margin deck on the schematic, during the rebias
     - Branch share 39.3 % with 32 source units, under the 40 % of
       branch_share, and a source below the whole tail.
     - 40 source units, 51.4 % at the same crossing.
