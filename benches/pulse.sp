DOE precharge pulse: Y of lipipe_doenor4_1 while it evaluates 0 in every cycle

vdd vdd 0 {vdd}

* bias and delay as in the chain
xbias vbn vbp vdd 0 lipipe_bias
xdly clk vbn vbp clkd vdd 0 lipipe_cdly

* clock at 400 MHz, 50% DTC, 50 ps edges
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)

* A high throughout, so Y evaluates 0 in every cycle
va a 0 {vdd}
xnor4 a 0 0 0 clk clkd y vdd 0 lipipe_doenor4_1

* four DOE inputs and 5 fF of wire, as in the timing bench
cy y 0 11f

* Y outside evaluation. The window runs from the fall of CLK to the next rise of CLKD,
* so Y is replaced by -1 V while CLK and CLKD are both high.
bwindow yw 0 v = (v(clk) > {vdd/2} && v(clkd) > {vdd/2}) ? -1 : v(y)

.tran 1p 11.7n

* Cycle 1 starts from the operating point with the bias still settling, so the figures
* take cycles 2 to 5 (4.2 to 11.7 ns), which hold three whole windows after evaluating 0.
* Both ends fall where CLK and CLKD are high for any ΔCLK below 1.2 ns.
.meas tran y_peak_v max v(yw) from=4.2n to=11.7n
.meas tran y_peak_cycle_v max v(y) from=4.2n to=11.7n

.end
