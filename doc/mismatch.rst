.. Written by scripts/mismatch_table.tcl from the run of
.. signoff sim signoff/refbuf.toml offset --corner tt,low_current --samples 10 (make mismatch) on 2026-12-25 at commit c648c58.
.. Do not edit by hand.

===================================================
Reference buffer output error over mismatch samples
===================================================

1 Run
=====

The offset bench (benches/offset.sp) enables the analog core with the fast
leg off and 20 pF on VOUT, and prints the signed error of VOUT from
0.5·VDDA, averaged from 28 to 30 us. Each sample draws the PDK's device
mismatch with a fixed seed, its sample number, and the same seeds serve
every corner. ``refbuf_cbias`` and ``refbuf_ota`` are simulated from their
extracted layouts and ``refbuf_park``, ``refbuf_div`` and ``refbuf_ibias``
from their schematics.

2 Statistics
============

The statistics of the samples that printed a figure are given below. The
sigma divides by N - 1, as the error_sigma row does, and agrees with the
value that signoff judged in the same run. The specification holds the sigma
at tt to 4 mV.

===========  =======  ======  =======  ========  ========  ===========  =============
Corner       Samples  Failed  Mean mV  Sigma mV  Least mV  Greatest mV  Outside ±6 mV
===========  =======  ======  =======  ========  ========  ===========  =============
tt           10       0       0.173    1.730     -2.565    2.864        0
low_current  10       0       0.031    1.646     -2.631    2.501        0
===========  =======  ======  =======  ========  ========  ===========  =============

3 Worst samples
===============

The samples of largest magnitude at each corner, five at most, are listed
below.

===========  ====  ========
Corner       Seed  Error mV
===========  ====  ========
tt           7     2.864
tt           2     -2.565
tt           4     2.534
tt           10    -1.839
tt           5     -1.109
low_current  2     -2.631
low_current  7     2.501
low_current  4     2.319
low_current  10    -1.846
low_current  5     -1.206
===========  ====  ========

4 Samples outside ±6 mV
=======================

No sample lies outside ±6 mV.

5 Failed runs
=============

Every sample run printed its figure.
