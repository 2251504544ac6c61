.. Written by scripts/datasheet_figures.tcl from the spec/values.csv of
.. the fresh-clone CI run of .ci/run on 2026-12-25 at commit 2dba8a3. Do not edit by hand.

======================  ======  =========  ========  ===========  ============  =================
Row                     tt      slow_cold  fast_hot  low_current  high_current  Limit
======================  ======  =========  ========  ===========  ============  =================
function_tt             0.2803  --         --        --           --            ≤ 4 mV
function                0.2803  0.2041     0.4981    0.3654       0.2971        ≤ 4 mV
settle                  17.09   17.05      17.43     17.54        17.25         ≤ 20 us
ready                   18.98   18.98      18.98     18.98        18.98         ≤ 20 us
ready_after_settle      1.896   1.81       1.557     1.446        1.734         ≥ 0 us
idd_on                  16.53   --         --        --           --            ≤ 30 uA
idd_on_stretch          16.53   --         --        --           --            ≤ 15 uA (stretch)
gain                    70.2    70.12      68.88     68.59        69.24         ≥ 60 dB
ugb                     749.3   590.3      1025      552.7        968.6         ≥ 500 kHz
pm                      75.18   76.41      71.59     73.47        74.28         ≥ 60 deg
psrr                    59.75   57.39      62.73     57.67        61.95         ≥ 40 dB (stretch)
idd_pd                  2.331   0.213      63.28     52.71        0.2156        ≤ 100 nA
startup_gnd             1.253   1.206      1.214     1.711        0.889         ≤ 10 us
startup_vdd             2.443   3.286      1.064     1.531        2.038         ≤ 10 us
startup_ramp            1       1          1         1            1             ≥ 0.9, ≤ 1.1
bias_loop_pm            97      94.79      109.2     111.7        96.68         ≥ 45 deg
bias_ok_rise            0.7274  0.8223     0.5577    0.5548       0.7758        ≥ 0.5, ≤ 0.9
bias_ok_fall            0.7004  0.7701     0.5576    0.5566       0.7553        ≥ 0.3, ≤ 0.9
startup_parked          1.162   1.105      0.9232    1.38         0.838         ≤ 10 us
ready_after_settle_30p  --      --         --        2.667        --            ≥ 0 us
overshoot               5.074   6.216      4.358     3.534        7.363         ≤ 10 %
======================  ======  =========  ========  ===========  ============  =================

.. Mismatch rows, 30 fixed-seed samples at tt

=======================  =======  ==============  ============
Row                      Samples  Result          Limit
=======================  =======  ==============  ============
error_sigma              30       sigma 1.68      ≤ 4 mV
startup_gnd_mismatch     30       1.24 to 1.28    ≤ 10 us
startup_vdd_mismatch     30       2.4 to 2.49     ≤ 10 us
startup_parked_mismatch  30       1.14 to 1.2     ≤ 10 us
bias_ok_rise_mismatch    30       0.711 to 0.756  ≥ 0.5, ≤ 0.9
bias_ok_fall_mismatch    30       0.685 to 0.73   ≥ 0.3, ≤ 0.9
=======================  =======  ==============  ============
