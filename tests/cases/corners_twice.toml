# ff given twice in one file
include = "tests/cases/corners_limits.toml"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = -40

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = -40
