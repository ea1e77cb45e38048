# tt given again with a supply of its own, which would override the included file
include = "tests/cases/corners_limits.toml"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.3
temp = 25
