# ---------------------------------------------------------------------------
# limits.toml  included rows for the datasheet table tests
# ---------------------------------------------------------------------------
[[spec]]
name   = "noise_wide"
figure = "noise.wide_uv"
max    = 50
unit   = "uV"
about  = "rms output noise, 0.5 Hz to 100 MHz, 20 pF"
