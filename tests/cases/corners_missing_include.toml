# the included file does not exist
include = "tests/cases/corners_not_there.toml"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = -40
