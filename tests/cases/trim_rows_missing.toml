# trim_rows_missing.toml  Configuration whose included file is missing
include = "tests/cases/no_such.limits.toml"
