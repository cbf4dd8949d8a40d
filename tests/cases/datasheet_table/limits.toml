# Rows of a small datasheet case
[[spec]]
name   = "gain_1mhz"
figure = "ac.gain_1mhz_db"
min    = 28.5
max    = 31.5
unit   = "dB"
about  = "Gain at 1 MHz"

[[spec]]
name   = "gain_stretch"
figure = "ac.gain_1mhz_db"
min    = 30.0
stretch = true
unit   = "dB"

[[spec]]
name    = "hd3"
figure  = "hd3.hd3_dbc"
max     = -55.0
unit    = "dBc"
samples = 3
about   = "HD3, mismatch samples"

[[spec]]
name    = "reset"
figure  = "sequencer.unknown_outputs"
max     = 0
corners = ["tt"]
about   = "Outputs known after reset"
