# a table header without its closing bracket
[[corner]
name = "ff"
process = "ff"
vdd = 1.32
temp = -40
