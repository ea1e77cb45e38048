# tt alone, for the comparison with the kit cell, which needs tt and ss
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
