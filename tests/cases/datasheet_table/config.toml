# Benches and a project row of a small datasheet case
[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "hd3"
deck = "benches/hd3.sp"

[[bench]]
name    = "sequencer"
command = "bash tb/sequencer_reset.sh"

[[spec]]
name   = "gain_hot"
figure = "ac.gain_1mhz_db"
min    = 28.5
max    = 31.5
unit   = "dB"
at     = {temp = [85], vdd = 1.62}
about  = "Gain at 1 MHz, hot at low supply"

[[spec]]
name   = "hd3_code"
figure = "hd3.hd3_dbc"
max    = -55.0
unit   = "dBc"
at     = {gain_code = 24}
about  = "HD3, 24 dB code"

[[spec]]
name   = "hd3_code_hot"
figure = "hd3.hd3_dbc"
max    = -55.0
unit   = "dBc"
at     = {gain_code = 24, temp = [85], vdd = 1.62}
about  = "HD3, 24 dB code, hot at low supply"
