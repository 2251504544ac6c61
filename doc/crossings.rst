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
the 40 corners into build/crossings/crossings.toml, which includes
signoff/refbuf.toml, so the benches, rows and netlists are the sign-off
ones: refbuf_ota and refbuf_cbias come from their extracted layouts and the
other blocks from their schematics. Mismatch rows are left out, because
they are run at tt.

2 Short benches
===============

The table below gives, at each crossing, the worst value of each row's
figure over the bench settings. It comes from the run of ``make
crossings`` on 2026-12-25 (loop, psrr, pd, startup, bias_loop and biasok
benches, extracted OTA and cascode bias, the other blocks schematic). Every
row was met at all 40 crossings in that run.

.. include:: crossings_short.rst

The lowest margins are the open-loop gain of 65.2 dB at sf_85c_1v08_bcs
(5.2 dB over the specification's 60 dB), the unity-gain bandwidth of
531 kHz at ff_0c_1v08_wcs, and the rise of bias_ok at 0.503 of the normal
current at ff_85c_1v32_wcs, against a floor of 0.5.

3 Wake bench
============

The wake deck ran at the eight crossings below, chosen where the short
benches gave the lowest bias current, gain, bandwidth or supply, for
WAKE_CYCLES 0, 8 and 15 and for the 30 pF case of the row
ready_after_settle_30p. It comes from the run of ``make crossings`` on
2026-12-25 (extracted OTA and cascode bias, the other blocks schematic,
the sequencer as kit transistor cells). Every one of the 40 runs
converged, every edge of en_a, fast_a and READY fell on the RTL's clock
cycle, and every wake row was met. The margin column includes the 30 pF
case, which gives its lowest value of 0.557 us at ss_0c_1v08_wcs.

.. include:: crossings_wake.rst

The enabled VDDA current, whose row holds at the typical corner only,
reaches 30.8 uA at ff_85c_1v32_bcs, as at the locked fast_hot corner.

4 Failures found at the crossings and mended
============================================

The table below lists each failure that a crossing showed, with the run
that showed it. Each is mended in the design and described in
Reference buffer design failures, section 1. None was left open.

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
