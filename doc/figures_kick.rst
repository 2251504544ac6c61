.. Written by scripts/datasheet_figures.tcl from the spec/values.csv of
.. fresh-clone CI run of .ci/run on 2026-12-26 at commit 8e0f6c0. Do not edit by hand.

====================  ============  =========  =======  =========  ========  ===========  ============  ====  =====
Row                   Setting       View       tt       slow_cold  fast_hot  low_current  high_current  Unit  Limit
====================  ============  =========  =======  =========  ========  ===========  ============  ====  =====
kick_open_error       default       extracted  -0.1843  -0.9546    0.0381    -1.391       0.0186        mV    none
kick_track            default       extracted  0.7936   1.126      0.4646    1.234        0.4942        us    none
kick_open_error_vdda  reset_vdda=1  extracted  0.1088   0.9215     -0.2247   1.3          -0.0861       mV    none
kick_track_vdda       reset_vdda=1  extracted  0.7937   1.132      0.4129    1.235        0.4923        us    none
====================  ============  =========  =======  =========  ========  ===========  ============  ====  =====
