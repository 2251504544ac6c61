.. Written by scripts/crossings.tcl (make crossings) on 2026-12-26 at commit
.. 81e50ed-dirty from loop_psrr_pd_startup_bias_loop_biasok.log. Do not edit by hand.

===============  =======  =======  ======  =======  ======  ============  ============  =============  ===========  =======  =======
corner           gain dB  UGB kHz  PM deg  PSRR dB  PD nA   start gnd us  start vdd us  start park us  bias PM deg  ok rise  ok fall
===============  =======  =======  ======  =======  ======  ============  ============  =============  ===========  =======  =======
tt_0c_1v08_bcs   71.49    1177     70.06   60.6     0.7216  0.978         2.058         0.6526         96.98        0.7436   0.7211
tt_0c_1v08_wcs   72.67    641.1    74.28   58.6     0.7216  1.345         3.385         1.294          95.5         0.7869   0.736
tt_0c_1v32_bcs   72.92    1330     68.85   58.28    1.609   0.9894        1.939         0.9084         96.73        0.7403   0.7146
tt_0c_1v32_wcs   73.65    724.3    73.14   57.16    1.609   1.336         2.016         1.435          95.6         0.7865   0.7292
tt_85c_1v08_bcs  67.52    1361     67.26   62.16    10.93   1.076         1.716         0.5446         100.4        0.6247   0.6191
tt_85c_1v08_wcs  70.23    719.8    71.77   59.67    10.93   1.659         2.569         1.298          99.38        0.651    0.6377
tt_85c_1v32_bcs  70.26    1512     66.39   60.37    13.94   1.142         1.522         0.7811         100.2        0.6204   0.6138
tt_85c_1v32_wcs  72.02    810.6    70.75   57.44    13.94   1.595         1.635         1.433          104.1        0.6388   0.624
ss_0c_1v08_bcs   71.46    1206     70.64   60.87    0.2351  0.884         2.036         0.8446         96.67        0.7759   0.7555
ss_0c_1v08_wcs   72.53    666.4    74.73   58.72    0.2351  0             0             1.111          94.78        0.8224   0.7703
ss_0c_1v32_bcs   72.8     1376     69.29   57.62    0.5445  0.8842        1.921         0.5679         96.06        0.7711   0.7476
ss_0c_1v32_wcs   73.48    760.3    73.51   56.48    0.5445  1.182         3.212         1.291          94.59        0.8219   0.7629
ss_85c_1v08_bcs  67.31    1399     67.59   60.49    4.882   0.7413        1.767         0.7664         103.9        0.6695   0.6625
ss_85c_1v08_wcs  69.98    755.7    71.98   59.95    4.882   1.433         2.723         0.8217         97.7         0.7037   0.6872
ss_85c_1v32_bcs  70       1568     66.65   60.23    6.523   0.9906        1.611         0.4721         99.07        0.6625   0.6543
ss_85c_1v32_wcs  71.83    846.4    71.03   58.6     6.523   1.455         2.525         1.284          97.6         0.7015   0.6827
ff_0c_1v08_bcs   71.65    1121     69.78   60.59    2.661   1.115         1.965         0.924          97.97        0.7002   0.678
ff_0c_1v08_wcs   72.85    599.5    74.07   58.17    2.661   1.54          2.159         1.569          98.03        0.7323   0.6881
ff_0c_1v32_bcs   73.09    1263     68.57   57.85    5.338   1.096         1.196         1.025          100.5        0.6932   0.6681
ff_0c_1v32_wcs   73.76    699.5    72.7    54.37    5.338   1.367         1.457         1.406          107.7        0.6993   0.6523
ff_85c_1v08_bcs  67.9     1314     67.06   61.6     35.84   1.266         1.516         0.3848         103.2        0.5759   0.5759
ff_85c_1v08_wcs  70.19    726.6    71.21   57.53    35.84   1.704         1.524         1.383          111.7        0.5551   0.5568
ff_85c_1v32_bcs  70.42    1477     66.05   58.32    42.71   1.214         1.064         0.9228         109.2        0.558    0.558
ff_85c_1v32_wcs  71.76    863      69.79   55.01    42.71   1.432         1.092         1.221          119.1        0.5032   0.5053
sf_0c_1v08_bcs   71.04    1201     70.45   58.41    1.004   0.9032        1.863         0.6729         96.81        0.7546   0.7427
sf_0c_1v08_wcs   72.18    658.6    74.64   57.24    1.004   1.264         3.004         0.8632         95.17        0.7911   0.7656
sf_0c_1v32_bcs   72.53    1362     69.18   56.82    1.931   0.9337        1.764         0.7327         96.44        0.7499   0.736
sf_0c_1v32_wcs   73.25    747.4    73.42   55.99    1.931   1.261         2.751         1.29           95.05        0.7888   0.7596
sf_85c_1v08_bcs  66.86    1392     67.62   59.82    16.69   0.9311        1.581         0.5901         100.3        0.647    0.6411
sf_85c_1v08_wcs  69.73    742.4    72.09   58.78    16.69   1.524         2.334         0.6032         98.37        0.6771   0.6658
sf_85c_1v32_bcs  69.79    1550     66.69   59.09    19.91   1.058         1.408         0.3668         99.58        0.6419   0.6351
sf_85c_1v32_wcs  71.67    830.3    71.08   57.55    19.91   1.532         2.042         1.301          99.78        0.6718   0.659
fs_0c_1v08_bcs   71.97    1147     69.74   62.63    0.7558  1.065         2.275         0.6369         97.28        0.7333   0.6952
fs_0c_1v08_wcs   73.16    619.1    73.98   59.5     0.7558  1.451         2.951         1.6            95.96        0.7729   0.707
fs_0c_1v32_bcs   73.31    1291     68.57   59.74    1.884   1.047         1.607         1.036          97.18        0.7315   0.6884
fs_0c_1v32_wcs   74.05    698.6    72.89   57.69    1.884   1.409         1.829         1.578          97.55        0.7713   0.6957
fs_85c_1v08_bcs  68.17    1327     66.94   64.02    9.325   1.211         1.861         0.5197         101          0.6012   0.5948
fs_85c_1v08_wcs  70.66    701.6    71.42   59.96    9.325   1.786         2.246         1.555          102.2        0.6185   0.601
fs_85c_1v32_bcs  70.71    1472     66.11   61.29    12.69   1.22          1.5           0.9494         102.1        0.5964   0.5887
fs_85c_1v32_wcs  72.28    805.4    70.32   57.08    12.69   1.589         1.499         1.478          110.3        0.5914   0.5727
===============  =======  =======  ======  =======  ======  ============  ============  =============  ===========  =======  =======
