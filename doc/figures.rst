.. Written by scripts/datasheet_figures.tcl from the spec/values.csv of
.. fresh-clone CI run of .ci/run on 2026-12-26 at commit aca4bde. Do not edit by hand.

======================  ================  ======  =========  ========  ===========  ============  =================
Row                     View              tt      slow_cold  fast_hot  low_current  high_current  Limit
======================  ================  ======  =========  ========  ===========  ============  =================
function_tt             extracted         0.1493  --         --        --           --            ≤ 4 mV
function                extracted         0.1493  0.4309     0.8236    0.5267       0.1979        ≤ 4 mV
settle                  extracted         17.32   17.4       17.24     17.42        17.29         ≤ 20 us
ready                   extracted         18.98   18.98      18.98     18.98        18.98         ≤ 20 us
ready_after_settle      extracted         1.664   1.054      1.746     1.566        1.695         ≥ 0 us
idd_on                  extracted         27.31   --         --        --           --            ≤ 30 uA
idd_on_stretch          extracted         27.31   --         --        --           --            ≤ 15 uA (stretch)
gain                    extracted         65.55   65.66      61.87     62.42        65.17         ≥ 60 dB
ugb                     extracted         947.2   693.5      1532      742.5        1262          ≥ 500 kHz
pm                      extracted         65.74   69.71      61        66.04        65.2          ≥ 60 deg
psrr                    extracted         56.44   54.22      57.32     55.01        56.93         ≥ 40 dB (stretch)
idd_pd                  extracted         3.171   0.2418     91.79     77.54        0.2495        ≤ 100 nA
startup_gnd             extracted         1.25    1.205      1.208     1.7          0.881         ≤ 10 us
startup_vdd             extracted         2.44    3.285      1.068     1.53         2.033         ≤ 10 us
startup_ramp            extracted         1       1          1         1            1             ≥ 0.9, ≤ 1.1
bias_loop_pm            extracted         96.99   94.78      109.2     111.7        96.67         ≥ 45 deg
model_wake              model, extracted  8.409   --         --        --           --            ≤ 10 %
seq_bench               model, RTL        0       --         --        --           --            ≤ 0
seq_cases               model, RTL        48      --         --        --           --            ≥ 16
seq_reset               model, RTL        0       --         --        --           --            ≤ 0
flow_drc                routed layout     0       --         --        --           --            ≤ 0
flow_setup_slow         routed layout     8.942   --         --        --           --            ≥ 0 ns
flow_hold_slow          routed layout     0.322   --         --        --           --            ≥ 0 ns
flow_setup_fast         routed layout     9.554   --         --        --           --            ≥ 0 ns
flow_hold_fast          routed layout     0.135   --         --        --           --            ≥ 0 ns
bias_ok_rise            extracted         0.7277  0.8225     0.558     0.5551       0.7759        ≥ 0.5, ≤ 0.9
bias_ok_fall            extracted         0.7007  0.7703     0.558     0.5568       0.7555        ≥ 0.3, ≤ 0.9
startup_parked          extracted         1.159   1.104      0.927     1.389        0.8417        ≤ 10 us
ready_after_settle_30p  extracted         --      --         --        4.356        --            ≥ 0 us
overshoot               extracted         0.1149  0.2194     0.1009    0.1319       0.5681        ≤ 10 %
overshoot_load          extracted         4.319   4.922      4.191     4.405        5.687         ≤ 10 %
settle_load             extracted         17.34   17.4       17.28     17.45        17.32         ≤ 20 us
ready_margin_load       extracted         1.647   0.5117     1.708     1.531        1.661         ≥ 0 us
noise_band              extracted         7.032   7.536      6.591     7.761        6.204         ≤ 3 uV
noise_wide              extracted         37.84   36.45      41.37     41.04        35.83         ≤ 50 uV
gain_fast               extracted         65.69   65.57      61.62     62.34        64.48         ≥ 60 dB
psrr_gate               extracted         56.44   54.22      57.32     55.01        56.93         ≥ 40 dB
kick_recovery           extracted         0.7424  1.042      0.4211    0.9266       0.5635        ≤ 1.5 us
======================  ================  ======  =========  ========  ===========  ============  =================

.. Mismatch rows, 30 fixed-seed samples at tt

=======================  =========  =======  ==============  ============
Row                      View       Samples  Result          Limit
=======================  =========  =======  ==============  ============
error_sigma              extracted  30       sigma 0.608     ≤ 4 mV
startup_gnd_mismatch     extracted  30       1.24 to 1.27    ≤ 10 us
startup_vdd_mismatch     extracted  30       2.41 to 2.49    ≤ 10 us
startup_parked_mismatch  extracted  30       1.13 to 1.19    ≤ 10 us
bias_ok_rise_mismatch    extracted  30       0.712 to 0.756  ≥ 0.5, ≤ 0.9
bias_ok_fall_mismatch    extracted  30       0.685 to 0.731  ≥ 0.3, ≤ 0.9
settle_mismatch          extracted  30       4.89 to 6.18    ≤ 20 us
ready_margin_mismatch    extracted  30       3.81 to 5.09    ≥ 0 us
gain_mismatch            extracted  30       60.3 to 63.5    ≥ 60 dB
ugb_mismatch             extracted  30       702 to 778      ≥ 500 kHz
error_mismatch           extracted  30       -1.44 to 0.771  ≥ -6, ≤ 6 mV
=======================  =========  =======  ==============  ============
