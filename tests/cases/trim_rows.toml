# trim_rows.toml  Rows of a configuration for the trim's table
include = "tests/cases/trim_rows.limits.toml"

[[spec]]
name   = "x_offset"
figure = "trim.x_offset"
min    = -0.008
max    = 0.008

[[spec]]
name    = "x_offset_mismatch"
figure  = "trim.x_offset"
min     = -0.008
max     = 0.008
samples = 10

[[spec]]
name   = "hbt_vce_wake"
figure = "wake.vce_max_v"
max    = 1.2
unit   = "V"

[[spec]]
name   = "synthesis_error_range_ends"
figure = "trim.error_mv"
max    = 30
unit   = "mV"
at     = {temp = [-9, 61]}
