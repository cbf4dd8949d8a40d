# ==============================================================================
# stretch.toml   Stretch row for the crossing table tests
# ==============================================================================

[[spec]]
name    = "noise_1mhz_stretch"
figure  = "noise.input_nv"
max     = 5.0
stretch = true
