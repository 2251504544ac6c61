.. Written by scripts/crossings.tcl (make crossings) on 2026-12-25 from
.. wake.log. Do not edit by hand.

===============  =========  ========  =========  ========  ===========
corner           settle us  ready us  margin us  error mV  overshoot %
===============  =========  ========  =========  ========  ===========
ss_0c_1v08_wcs   17.05      18.98     0.5568     0.2205    6.215
ss_0c_1v32_bcs   17.06      18.98     1.925      0.3081    6.289
sf_0c_1v08_wcs   17.08      18.98     0.8418     0.2198    5.506
fs_85c_1v08_wcs  17.05      18.98     1.936      0.37      4.011
sf_85c_1v08_bcs  17.05      18.98     1.93       0.4381    5.548
ff_85c_1v32_bcs  17.43      18.98     1.557      0.4981    4.358
fs_0c_1v32_bcs   17.09      18.98     1.895      0.3174    5.266
tt_85c_1v08_wcs  17.08      18.98     1.906      0.3411    4.279
===============  =========  ========  =========  ========  ===========
