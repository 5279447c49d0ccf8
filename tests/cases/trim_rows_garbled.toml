# trim_rows_garbled.toml  Configuration with a row cut short
[[spec]]
name   = "synthesis_error"
figure = "trim.error_mv"
max    =
