.. Written by scripts/datasheet_figures.tcl from the spec/values.csv of
.. fresh-clone CI run of .ci/run on 2026-12-26 at commit 8e0f6c0. Do not edit by hand.

===============  =========  =========  =====  =========  ========  ===========  ============  ====  =====
Row              Setting    View       tt     slow_cold  fast_hot  low_current  high_current  Unit  Limit
===============  =========  =========  =====  =========  ========  ===========  ============  ====  =====
noise_wide       default    extracted  39.68  38.87      42.32     38.4         42.29         uV    ≤ 50
noise_wide_load  cload=5p   extracted  69.83  67.44      76.04     67.21        75.79         uV    none
noise_wide_load  cload=30p  extracted  34.33  33.67      36.47     33.17        36.45         uV    none
===============  =========  =========  =====  =========  ========  ===========  ============  ====  =====
