Domino OR4 case bench with a second transient

vdd vdd 0 {vdd}

* DC noise on every input
vnoise noise 0 0.2

* precharge, then CLK rises and stays high for 1 us
vclk clk 0 pwl(0 0 2n 0 2.05n {vdd})

xor4 noise noise noise noise clk x vdd 0 lipipe_domor4_1

* X drives the next stage's inputs, loaded as the DOE keeper bench loads Y
cx x 0 10f

.tran 10p 1002.05n 0 1n
.tran 10p 10n

* highest X and lowest NOD from the rise of CLK
.meas tran x_peak_v max v(x) from=2n to=1002.05n
.meas tran nod_min_v min v(xor4.nod) from=2n to=1002.05n
.meas tran nod_droop_v param='vdd - nod_min_v'

.end
