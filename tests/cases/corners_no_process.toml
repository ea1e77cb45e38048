# an added corner without its process
include = "tests/cases/corners_limits.toml"

[[corner]]
name = "ff"
vdd = 1.32
temp = -40
lib = ["lib/cases_ff.lib"]
