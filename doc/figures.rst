.. Written by scripts/datasheet_figures.tcl from the spec/values.csv of
.. fresh-clone CI run of .ci/run on 2026-12-26 at commit 8e0f6c0. Do not edit by hand.

======================  ================  =======  =========  ========  ===========  ============  =================
Row                     View              tt       slow_cold  fast_hot  low_current  high_current  Limit
======================  ================  =======  =========  ========  ===========  ============  =================
function_tt             extracted         0.4143   --         --        --           --            ≤ 4 mV
function                extracted         0.4143   1.973      1.71      0.657        0.6939        ≤ 4 mV
settle                  extracted         5.694    17.04      16.99     7.399        17.12         ≤ 20 us
ready                   extracted         18.98    18.98      18.98     18.98        18.98         ≤ 20 us
ready_after_settle      extracted         4.29     1.682      1.993     2.586        1.862         ≥ 0 us
idd_on                  extracted         28.3     --         --        --           --            ≤ 30 uA
idd_on_stretch          extracted         28.3     --         --        --           --            ≤ 15 uA (stretch)
gain                    extracted         72.28    72.53      70.42     72.85        66.86         ≥ 60 dB
ugb                     extracted         915.7    666.4      1477      599.5        1392          ≥ 500 kHz
pm                      extracted         71.21    74.73      66.05     74.07        67.62         ≥ 60 deg
psrr                    extracted         58.97    58.72      58.32     58.17        59.82         ≥ 40 dB (stretch)
idd_pd                  extracted         1.597    0.2351     42.71     2.661        16.69         ≤ 100 nA
startup_gnd             extracted         1.252    1.202      1.214     1.54         0.9303        ≤ 10 us
startup_vdd             extracted         2.442    3.292      1.064     2.16         1.58          ≤ 10 us
startup_ramp            extracted         1        1          1         1            1             ≥ 0.9, ≤ 1.1
bias_loop_pm            extracted         96.99    94.78      109.2     98.03        100.3         ≥ 45 deg
model_wake              model, extracted  2.393    --         --        --           --            ≤ 10 %
seq_bench               model, RTL        0        --         --        --           --            ≤ 0
seq_cases               model, RTL        48       --         --        --           --            ≥ 16
seq_reset               model, RTL        0        --         --        --           --            ≤ 0
flow_drc                routed layout     0        --         --        --           --            ≤ 0
flow_setup_slow         routed layout     8.942    --         --        --           --            ≥ 0 ns
flow_hold_slow          routed layout     0.322    --         --        --           --            ≥ 0 ns
flow_setup_fast         routed layout     9.554    --         --        --           --            ≥ 0 ns
flow_hold_fast          routed layout     0.135    --         --        --           --            ≥ 0 ns
bias_ok_rise            extracted         0.7277   0.8224     0.558     0.7323       0.647         ≥ 0.5, ≤ 0.9
bias_ok_fall            extracted         0.7007   0.7703     0.558     0.6881       0.6411        ≥ 0.3, ≤ 0.9
startup_parked          extracted         1.151    1.111      0.9225    1.569        0.5893        ≤ 10 us
ready_after_settle_30p  extracted         --       --         --        1.445        --            ≥ 0 us
overshoot               extracted         0.09647  0.1055     0.1393    0.08875      0.2641        ≤ 10 %
overshoot_load          extracted         2.938    3.782      1.89      2.643        3.412         ≤ 10 %
settle_load             extracted         17.12    17.06      17.08     16.99        17.11         ≤ 20 us
ready_margin_load       extracted         1.861    1.21       1.903     1.117        1.877         ≥ 0 us
noise_band              extracted         6.928    7.505      6.35      7.097        6.553         ≤ 3 uV
noise_wide              extracted         39.68    38.87      42.32     38.4         42.29         ≤ 50 uV
gain_fast               extracted         71.38    71.5       68.9      72.23        64.36         ≥ 60 dB
gain_margin             extracted         71.38    71.5       68.9      72.23        64.36         ≥ 63 dB
psrr_gate               extracted         58.97    58.72      58.32     58.17        59.82         ≥ 40 dB
kick_recovery           extracted         0.7936   1.103      0.4646    1.205        0.4942        ≤ 1.5 us
idd_pd_margin           extracted         1.597    0.2351     42.71     2.661        16.69         ≤ 50 nA
======================  ================  =======  =========  ========  ===========  ============  =================

.. Mismatch rows, 30 fixed-seed samples at tt

=======================  =========  =======  ==============  ============
Row                      View       Samples  Result          Limit
=======================  =========  =======  ==============  ============
error_sigma              extracted  30       sigma 0.62      ≤ 4 mV
startup_gnd_mismatch     extracted  30       1.23 to 1.28    ≤ 10 us
startup_vdd_mismatch     extracted  30       2.38 to 2.5     ≤ 10 us
startup_parked_mismatch  extracted  30       1.11 to 1.19    ≤ 10 us
bias_ok_rise_mismatch    extracted  30       0.712 to 0.756  ≥ 0.5, ≤ 0.9
bias_ok_fall_mismatch    extracted  30       0.685 to 0.731  ≥ 0.3, ≤ 0.9
settle_mismatch          extracted  30       5.54 to 5.95    ≤ 20 us
ready_margin_mismatch    extracted  30       4.03 to 4.44    ≥ 0 us
gain_mismatch            extracted  60       65.7 to 71      ≥ 60 dB
ugb_mismatch             extracted  30       556 to 624      ≥ 500 kHz
error_mismatch           extracted  60       -2.81 to 2.37   ≥ -6, ≤ 6 mV
pm_mismatch              extracted  30       65.4 to 67.2    ≥ 60 deg
=======================  =========  =======  ==============  ============
