# tt given again with the included file's own values, which adds nothing and stays one corner
include = "tests/cases/corners_limits.toml"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
lib = ["lib/cases_tt.lib"]
