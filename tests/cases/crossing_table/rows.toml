# ==============================================================================
# rows.toml   Rows of the crossing table tests that the record names
# ==============================================================================

[[spec]]
name    = "noise_1mhz_stretch"
figure  = "noise.input_nv"
max     = 5.0
stretch = true

[[spec]]
name    = "active_current"
figure  = "supply.active_ma"
max     = 1.4
corners = ["tt"]
