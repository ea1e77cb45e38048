# a limits file cut off inside the keeper row

[[spec]]
name = "keeper_hold"
figure = "hold.x_peak_v
