.. Written by scripts/datasheet_figures.tcl from the spec/values.csv of
.. fresh-clone CI run of .ci/run on 2026-12-25 at commit dcecb92. Do not edit by hand.

======================  ================  ======  =========  ========  ===========  ============  =================
Row                     View              tt      slow_cold  fast_hot  low_current  high_current  Limit
======================  ================  ======  =========  ========  ===========  ============  =================
function_tt             extracted         0.2803  --         --        --           --            ≤ 4 mV
function                extracted         0.2803  0.2041     0.4981    0.3654       0.2971        ≤ 4 mV
settle                  extracted         17.09   17.05      17.43     17.54        17.25         ≤ 20 us
ready                   extracted         18.98   18.98      18.98     18.98        18.98         ≤ 20 us
ready_after_settle      extracted         1.896   1.81       1.557     1.446        1.734         ≥ 0 us
idd_on                  extracted         16.53   --         --        --           --            ≤ 30 uA
idd_on_stretch          extracted         16.53   --         --        --           --            ≤ 15 uA (stretch)
gain                    extracted         70.2    70.12      68.88     68.59        69.24         ≥ 60 dB
ugb                     extracted         749.3   590.3      1025      552.7        968.6         ≥ 500 kHz
pm                      extracted         75.18   76.41      71.59     73.47        74.28         ≥ 60 deg
psrr                    extracted         59.75   57.39      62.73     57.67        61.95         ≥ 40 dB (stretch)
idd_pd                  extracted         2.331   0.213      63.28     52.71        0.2156        ≤ 100 nA
startup_gnd             extracted         1.253   1.206      1.214     1.711        0.889         ≤ 10 us
startup_vdd             extracted         2.443   3.286      1.064     1.531        2.038         ≤ 10 us
startup_ramp            extracted         1       1          1         1            1             ≥ 0.9, ≤ 1.1
bias_loop_pm            extracted         97      94.79      109.2     111.7        96.68         ≥ 45 deg
model_wake              model, extracted  3.949   --         --        --           --            ≤ 10 %
seq_bench               model, RTL        0       --         --        --           --            ≤ 0
seq_cases               model, RTL        48      --         --        --           --            ≥ 16
seq_reset               model, RTL        0       --         --        --           --            ≤ 0
flow_drc                routed layout     0       --         --        --           --            ≤ 0
flow_setup_slow         routed layout     8.942   --         --        --           --            ≥ 0 ns
flow_hold_slow          routed layout     0.322   --         --        --           --            ≥ 0 ns
flow_setup_fast         routed layout     9.554   --         --        --           --            ≥ 0 ns
flow_hold_fast          routed layout     0.135   --         --        --           --            ≥ 0 ns
bias_ok_rise            extracted         0.7274  0.8223     0.5577    0.5548       0.7758        ≥ 0.5, ≤ 0.9
bias_ok_fall            extracted         0.7004  0.7701     0.5576    0.5566       0.7553        ≥ 0.3, ≤ 0.9
startup_parked          extracted         1.162   1.105      0.9232    1.38         0.838         ≤ 10 us
ready_after_settle_30p  extracted         --      --         --        2.667        --            ≥ 0 us
overshoot               extracted         5.074   6.216      4.358     3.534        7.363         ≤ 10 %
======================  ================  ======  =========  ========  ===========  ============  =================

.. Mismatch rows, 30 fixed-seed samples at tt

=======================  =========  =======  ==============  ============
Row                      View       Samples  Result          Limit
=======================  =========  =======  ==============  ============
error_sigma              extracted  30       sigma 1.68      ≤ 4 mV
startup_gnd_mismatch     extracted  30       1.24 to 1.28    ≤ 10 us
startup_vdd_mismatch     extracted  30       2.4 to 2.49     ≤ 10 us
startup_parked_mismatch  extracted  30       1.14 to 1.2     ≤ 10 us
bias_ok_rise_mismatch    extracted  30       0.711 to 0.756  ≥ 0.5, ≤ 0.9
bias_ok_fall_mismatch    extracted  30       0.685 to 0.73   ≥ 0.3, ≤ 0.9
=======================  =========  =======  ==============  ============
