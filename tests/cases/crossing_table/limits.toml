# ==============================================================================
# limits.toml   Small specification for the crossing table tests
# ==============================================================================

kind = "models"
kit  = "sky130"

[[spec]]
name   = "gain_1mhz"
figure = "ac.gain_1mhz_db"
min    = 28.5
max    = 31.5
unit   = "dB"

[[spec]]
name   = "noise_1mhz"
figure = "noise.input_nv"
max    = 7.0
unit   = "nV/rtHz"

[[spec]]
name    = "noise_1mhz_stretch"
figure  = "noise.input_nv"
max     = 5.0
unit    = "nV/rtHz"
stretch = true

[[spec]]
name   = "phase_margin_filter"
figure = "loops.pm_filter_deg"
min    = 45.0
unit   = "deg"

[[spec]]
name    = "hd3_1mhz_mismatch"
figure  = "hd3.hd3_dbc"
max     = -55.0
unit    = "dBc"
samples = 10

[[spec]]
name   = "hd3_1mhz"
figure = "hd3.hd3_dbc"
max    = -55.0
unit   = "dBc"

[[spec]]
name    = "active_current"
figure  = "supply.active_ma"
max     = 1.4
unit    = "mA"
corners = ["tt"]
