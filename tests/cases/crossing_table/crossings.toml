# ==============================================================================
# crossings.toml   Two crossings for the crossing table tests
# ==============================================================================

include = "tests/cases/crossing_table/rows.toml"

[[corner]]
name    = "ss_1v62_85c"
process = "ss"
vdd     = 1.62
temp    = 85

[[corner]]
name    = "ff_highrc"
process = "ff"
vdd     = 1.98
temp    = 85
res     = "high"
cap     = "high"
