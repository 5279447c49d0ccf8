# trim_rows.limits.toml  Included rows for the trim's table
[[spec]]
name   = "synthesis_error"
figure = "trim.error_mv"
max    = 30
unit   = "mV"

[[spec]]
name    = "synthesis_error_stretch"
figure  = "trim.error_mv"
max     = 12.5
unit    = "mV"
corners = ["typ"]
stretch = true

[[spec]]
name    = "untrimmed_error"
figure  = "trim.untrimmed_error_mv"
unit    = "mV"
stretch = true

[[spec]]
name    = "fit_residual_floor"
figure  = "trim.fit_residual_mv"
min     = 0.1
unit    = "mV"
corners = ["slow"]
