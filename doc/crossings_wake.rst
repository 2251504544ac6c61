.. Written by scripts/crossings.tcl (make crossings) on 2026-12-26 at commit
.. 5b40c53-dirty from wake.log. Do not edit by hand.

===============  =========  ========  =========  ========  ===========
corner           settle us  ready us  margin us  error mV  overshoot %
===============  =========  ========  =========  ========  ===========
ss_0c_1v08_wcs   17.04      18.98     1.675      1.973     0.1058
ss_0c_1v32_bcs   4.882      18.98     5.103      1.181     0.07802
sf_0c_1v08_wcs   7.261      18.98     2.723      1.714     0.093
fs_85c_1v08_wcs  17         18.98     1.986      1.186     0.1481
sf_85c_1v08_bcs  17.12      18.98     1.862      0.6938    0.267
ff_85c_1v32_bcs  16.99      18.98     1.993      1.71      0.1393
fs_0c_1v32_bcs   4.578      18.98     7.406      0.3677    0.07669
tt_85c_1v08_wcs  17         18.98     1.986      0.8348    0.1495
===============  =========  ========  =========  ========  ===========
