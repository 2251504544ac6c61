.. Written by scripts/crossings.tcl (make crossings) on 2026-12-26 at commit
.. 81e50ed-dirty from margin.log. Do not edit by hand.

===============  ======  ========
corner           sat mV  branch %
===============  ======  ========
tt_0c_1v08_bcs   71.82   55.49
tt_0c_1v08_wcs   64.77   55.7
tt_0c_1v32_bcs   93.77   56.43
tt_0c_1v32_wcs   81.47   56.28
tt_85c_1v08_bcs  72.15   52.93
tt_85c_1v08_wcs  63.41   53.88
tt_85c_1v32_bcs  102.1   54.58
tt_85c_1v32_wcs  85.19   54.71
ss_0c_1v08_bcs   71.92   55.09
ss_0c_1v08_wcs   70.17   56.32
ss_0c_1v32_bcs   99.97   57.15
ss_0c_1v32_wcs   89.47   57.17
ss_85c_1v08_bcs  52.16   52.4
ss_85c_1v08_wcs  67.56   54.36
ss_85c_1v32_bcs  104.8   55.05
ss_85c_1v32_wcs  93.27   55.43
ff_0c_1v08_bcs   67.58   55.1
ff_0c_1v08_wcs   56.62   55.09
ff_0c_1v32_bcs   85.22   55.77
ff_0c_1v32_wcs   75.38   55.56
ff_85c_1v08_bcs  69.54   52.87
ff_85c_1v08_wcs  64.74   53.06
ff_85c_1v32_bcs  96.91   53.93
ff_85c_1v32_wcs  91.98   53.56
sf_0c_1v08_bcs   77.03   56.95
sf_0c_1v08_wcs   70.29   57.26
sf_0c_1v32_bcs   100     57.79
sf_0c_1v32_wcs   88.43   57.7
sf_85c_1v08_bcs  70.82   54.35
sf_85c_1v08_wcs  70.46   55.32
sf_85c_1v32_bcs  109.1   55.8
sf_85c_1v32_wcs  91.26   56.02
fs_0c_1v08_bcs   66.04   54.03
fs_0c_1v08_wcs   58.85   54.17
fs_0c_1v32_bcs   87.08   55.11
fs_0c_1v32_wcs   74.43   54.91
fs_85c_1v08_bcs  65.85   51.4
fs_85c_1v08_wcs  57.1    52.5
fs_85c_1v32_bcs  94.17   53.42
fs_85c_1v32_wcs  81.75   53.28
===============  ======  ========
