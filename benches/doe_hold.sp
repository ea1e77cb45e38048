DOE gates in evaluation for 1 us with every input at 0.2 V: droop of NOD and Y

vdd vdd 0 {vdd}

* DC noise on every input
vnoise noise 0 0.2

* precharge, then CLK rises, CLKD follows 0.5 ns later, and both stay high for 1 us
vclk clk 0 pwl(0 0 2n 0 2.05n {vdd})
vclkd clkd 0 pwl(0 0 2.5n 0 2.55n {vdd})

xnor4 noise noise noise noise clk clkd y4 vdd 0 lipipe_doenor4_1
xnor2 noise noise clk clkd y2 vdd 0 lipipe_doenor2_1

* Chain load of four DOE inputs and 5 fF of wire. On the schematic at tt one input
* took 0.8 fF with NOD held high and 1.6 fF while NOD fell, so 10 fF sits between.
cy4 y4 0 10f
cy2 y2 0 10f

.tran 10p 1002.5n 0 1n

* lowest NOD from the rise of CLK, lowest Y from 1 ns after the rise of CLKD
.meas tran nor4_nod_min_v min v(xnor4.nod) from=2n to=1002.5n
.meas tran nor4_y_min_v min v(y4) from=3.5n to=1002.5n
.meas tran nor2_nod_min_v min v(xnor2.nod) from=2n to=1002.5n
.meas tran nor2_y_min_v min v(y2) from=3.5n to=1002.5n

* droop below the supply
.meas tran nor4_nod_droop_v param='vdd - nor4_nod_min_v'
.meas tran nor4_y_droop_v param='vdd - nor4_y_min_v'
.meas tran nor2_nod_droop_v param='vdd - nor2_nod_min_v'
.meas tran nor2_y_droop_v param='vdd - nor2_y_min_v'

.end
