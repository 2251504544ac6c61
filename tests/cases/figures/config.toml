# ---------------------------------------------------------------------------
# config.toml  rows with and without limits for the table tests
# ---------------------------------------------------------------------------
include = "tests/cases/figures/limits.toml"

[[spec]]
name   = "kick_recovery"
figure = "kick.recovery_us"
max    = 1.5
unit   = "us"

[[spec]]
name    = "kick_open_error"
figure  = "kick.track_error_mv"
unit    = "mV"
stretch = true

[[spec]]
name    = "kick_open_error_vdda"
figure  = "kick.track_error_mv"
unit    = "mV"
at      = {reset_vdda = 1}
stretch = true

[[spec]]
name    = "noise_wide_load"
figure  = "noise.wide_uv"
unit    = "uV"
at      = {cload = ["5p", "30p"]}
stretch = true

[[spec]]
name    = "settle_printed"
figure  = "wake_core.settle_us"
unit    = "us"
corners = ["tt", "low_current"]
at      = {wake_cycles = [0, 15], cload = "30p"}
stretch = true
