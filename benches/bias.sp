lipipe_bias bench: bias voltages, bias current and the delay of one lipipe_cdly

* supplies, the bias cell on its own source so that its current is seen alone
vdd vdd 0 {vdd}
vbias vddb 0 {vdd}

xbias vbn vbp vddb 0 lipipe_bias
xdly clk vbn vbp clkd vdd 0 lipipe_cdly

* CLKD load of one DOE gate
* The NAND input and the CLKD precharge PMOS of a gate with the kit's NOR4 sizes took
* 6.2 fC from a 0 to 1.2 V edge at tt (5.2 fF with Miller charge), and a neighbour's wire
* adds about 1 fF, so 6 fF stands for one gate and its wire.
cload clkd 0 6f

* clock at 400 MHz, 50 ps edges
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)

.tran 1p 5.6n

* edges of the second cycle
.meas tran clk_rise_s when v(clk)='vdd/2' rise=2
.meas tran clk_fall_s when v(clk)='vdd/2' fall=2
.meas tran clkd_rise_s when v(clkd)='vdd/2' rise=2
.meas tran clkd_fall_s when v(clkd)='vdd/2' fall=2
.meas tran s1_fall_s when v(xdly.s1)='vdd/2' fall=2
.meas tran s1_rise_s when v(xdly.s1)='vdd/2' rise=2

* delays
.meas tran dclk_rise_ps param='(clkd_rise_s - clk_rise_s)*1e12'
.meas tran dclk_fall_ps param='(clkd_fall_s - clk_fall_s)*1e12'
.meas tran s1_fall_ps param='(s1_fall_s - clk_rise_s)*1e12'
.meas tran s1_rise_ps param='(s1_rise_s - clk_fall_s)*1e12'

* bias over the second cycle
.meas tran vbn_v avg v(vbn) from=3n to=5.5n
.meas tran vbp_v avg v(vbp) from=3n to=5.5n
.meas tran vbn_ripple_v pp v(vbn) from=3n to=5.5n
.meas tran bias_supply_a avg i(vbias) from=3n to=5.5n
.meas tran bias_supply_ua param='-bias_supply_a*1e6'

.end
