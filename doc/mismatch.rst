.. Written by scripts/mismatch_table.tcl from the run of
.. signoff sim signoff/refbuf.toml offset --corner tt,low_current --samples 300 (make mismatch) on 2026-12-26 at commit 8e0f6c0.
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
every corner. Every block is simulated from its schematic.

2 Statistics
============

The statistics of the samples that printed a figure are given below. The
sigma divides by N - 1, as the error_sigma row does, and agrees with the
value that signoff judged in the same run. The specification holds the sigma
at tt to 4 mV.

===========  =======  ======  =======  ========  ========  ===========  =============
Corner       Samples  Failed  Mean mV  Sigma mV  Least mV  Greatest mV  Outside ±6 mV
===========  =======  ======  =======  ========  ========  ===========  =============
tt           300      0       0.355    0.619     -1.408    2.322        0
low_current  300      0       0.601    0.647     -1.166    2.703        0
===========  =======  ======  =======  ========  ========  ===========  =============

3 Worst samples
===============

The samples of largest magnitude at each corner, five at most, are listed
below.

===========  ====  ========
Corner       Seed  Error mV
===========  ====  ========
tt           31    2.322
tt           26    2.071
tt           69    2.022
tt           133   1.807
tt           300   1.640
low_current  31    2.703
low_current  69    2.422
low_current  26    2.366
low_current  133   2.227
low_current  102   2.067
===========  ====  ========

4 Samples outside ±6 mV
=======================

No sample lies outside ±6 mV.

5 Failed runs
=============

Every sample run printed its figure.
