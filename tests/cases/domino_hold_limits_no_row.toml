# a limits file whose keeper row has another name

[[spec]]
name = "keeper_hold_x"
figure = "hold.x_peak_v"
min = -0.1
max = 0.12
unit = "V"
