# tt and ss only add their lib to the included corners; ff is a corner of its own
include = "tests/cases/corners_limits.toml"
name = "cases"

[[corner]]
name = "tt"
lib = ["lib/cases_tt.lib"]

[[corner]]
name = "ss"
lib = ["lib/cases_ss.lib"]

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
lib = ["lib/cases_ff.lib"]
