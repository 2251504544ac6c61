.. Written by scripts/crossings.tcl (make crossings) on 2026-12-25 from
.. loop_psrr_pd_startup_bias_loop_biasok.log. Do not edit by hand.

===============  =======  =======  ======  =======  ======  ============  ============  =============  ===========  =======  =======
corner           gain dB  UGB kHz  PM deg  PSRR dB  PD nA   start gnd us  start vdd us  start park us  bias PM deg  ok rise  ok fall
===============  =======  =======  ======  =======  ======  ============  ============  =============  ===========  =======  =======
tt_0c_1v08_bcs   69.52    935.6    74.22   61.78    0.8761  0.987         2.057         0.646          96.99        0.7434   0.7209
tt_0c_1v08_wcs   70.58    564      76.29   57.18    0.8761  1.357         3.388         1.327          95.51        0.7866   0.7358
tt_0c_1v32_bcs   71.23    1040     74.67   62.34    2.343   0.9887        1.949         0.9177         96.74        0.7399   0.7142
tt_0c_1v32_wcs   72.04    630      76.69   57.79    2.342   1.331         2.021         1.45           95.61        0.7861   0.7289
tt_85c_1v08_bcs  66.06    958.8    72.06   62.62    14.52   1.077         1.717         0.5464         100.5        0.6245   0.6189
tt_85c_1v08_wcs  68.04    573.5    74.37   57.94    14.52   1.66          2.57          1.299          99.39        0.6507   0.6374
tt_85c_1v32_bcs  68.45    1060     72.46   63.13    17.93   1.144         1.524         0.7829         100.3        0.62     0.6135
tt_85c_1v32_wcs  69.81    643.8    74.75   58.56    17.93   1.598         1.638         1.437          104.1        0.6384   0.6237
ss_0c_1v08_bcs   69.24    968.6    74.28   61.95    0.2156  0.889         2.038         0.838          96.68        0.7758   0.7553
ss_0c_1v08_wcs   70.12    590.3    76.41   57.39    0.213   1.206         3.286         1.105          94.79        0.8223   0.7701
ss_0c_1v32_bcs   70.92    1082     74.75   62.53    0.6311  0.8816        1.931         0.5606         96.07        0.7708   0.7472
ss_0c_1v32_wcs   71.55    662.7    76.81   58.02    0.6311  1.191         3.211         1.31           94.6         0.8216   0.7626
ss_85c_1v08_bcs  65.61    992.6    72.47   62.77    4.737   0.7482        1.768         0.7672         103.9        0.6694   0.6624
ss_85c_1v08_wcs  67.56    605.5    74.77   58.24    4.737   1.436         2.726         0.8152         97.71        0.7035   0.687
ss_85c_1v32_bcs  68.03    1102     72.95   63.39    6.026   0.9908        1.611         0.4698         99.08        0.6622   0.6541
ss_85c_1v32_wcs  69.35    675.5    75.2    58.87    6.026   1.456         2.526         1.285          97.61        0.7011   0.6824
ff_0c_1v08_bcs   69.97    895.4    74.1    61.55    3.694   1.12          1.97          0.9387         97.98        0.6999   0.6777
ff_0c_1v08_wcs   71.17    531.2    76.1    56.87    3.694   1.536         2.166         1.575          98.03        0.732    0.6879
ff_0c_1v32_bcs   71.7     994.7    74.48   62.1     8.761   1.097         1.197         1.026          100.5        0.6927   0.6678
ff_0c_1v32_wcs   72.56    608.2    76.27   57.54    8.761   1.371         1.461         1.41           107.7        0.6989   0.6521
ff_85c_1v08_bcs  66.71    918.4    71.25   62.35    52.71   1.265         1.515         0.3836         103.3        0.5756   0.5756
ff_85c_1v08_wcs  68.59    552.7    73.47   57.67    52.71   1.711         1.531         1.38           111.7        0.5548   0.5566
ff_85c_1v32_bcs  68.88    1025     71.59   62.73    63.28   1.214         1.064         0.9232         109.2        0.5576   0.5576
ff_85c_1v32_wcs  70.09    647      73.77   58.37    63.28   1.437         1.097         1.216          119.1        0.503    0.505
sf_0c_1v08_bcs   68.87    969.7    74.66   61.9     0.8045  0.9053        1.865         0.6743         96.81        0.7543   0.7424
sf_0c_1v08_wcs   69.91    586      76.7    57.33    0.795   1.259         2.999         0.8477         95.18        0.7907   0.7652
sf_0c_1v32_bcs   70.75    1074     74.96   62.45    1.795   0.9346        1.765         0.7536         96.44        0.7494   0.7355
sf_0c_1v32_wcs   71.51    653.5    76.95   57.94    1.795   1.263         2.752         1.302          95.06        0.7883   0.7592
sf_85c_1v08_bcs  65.22    1000     72.84   62.78    18.22   0.9373        1.577         0.5963         100.3        0.6467   0.6409
sf_85c_1v08_wcs  67.32    601.5    75.04   58.16    18.22   1.53          2.34          0.599          98.38        0.6767   0.6654
sf_85c_1v32_bcs  67.87    1099     73.11   63.26    20.79   1.055         1.415         0.3639         99.59        0.6415   0.6347
sf_85c_1v32_wcs  69.3     667.6    75.3    58.76    20.79   1.538         2.048         1.307          99.79        0.6714   0.6585
fs_0c_1v08_bcs   70.4     894.5    73.55   61.62    1.435   1.068         2.278         0.6366         97.28        0.7331   0.6951
fs_0c_1v08_wcs   71.56    537      75.64   56.98    1.434   1.456         2.966         1.605          95.97        0.7728   0.7069
fs_0c_1v32_bcs   71.93    1000     74.2    62.22    3.932   1.046         1.606         1.045          97.19        0.7312   0.6882
fs_0c_1v32_wcs   72.8     603.7    76.23   57.62    3.931   1.407         1.837         1.586          97.56        0.7711   0.6956
fs_85c_1v08_bcs  67.03    909.5    70.89   62.39    17.04   1.216         1.866         0.525          101          0.601    0.5946
fs_85c_1v08_wcs  68.98    541.8    73.3    57.66    17.04   1.79          2.25          1.549          102.2        0.6182   0.6009
fs_85c_1v32_bcs  69.14    1016     71.52   62.97    22.43   1.222         1.502         0.9507         102.1        0.5961   0.5884
fs_85c_1v32_wcs  70.46    622.6    73.88   58.38    22.43   1.588         1.498         1.487          110.3        0.5911   0.5725
===============  =======  =======  ======  =======  ======  ============  ============  =============  ===========  =======  =======
