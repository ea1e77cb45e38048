Sixteen lipipe_cdly on one lipipe_bias, switching in the same phase, each clocking a lipipe_doenor4_1

* supplies, the bias cell on its own source
vdd vdd 0 {vdd}
vbias vddb 0 {vdd}

xbias vbn vbp vddb 0 lipipe_bias

* Clock wiring next to the bias tracks. A clock wire on the Metal3 track beside VBN or VBP
* along one cell pitch of about 10 um couples up to 1 fF, which we take as the upper
* estimate for each delay cell and each bias net; the extracted cells add their own.
ccn clk vbn 16f
ccp clk vbp 16f

* the delay cells that one bias serves in one phase, each with a gate that evaluates 0
xdly1 clk vbn vbp clkd1 vdd 0 lipipe_cdly
xgate1 a 0 0 0 clk clkd1 y1 vdd 0 lipipe_doenor4_1
cy1 y1 0 11f
xdly2 clk vbn vbp clkd2 vdd 0 lipipe_cdly
xgate2 a 0 0 0 clk clkd2 y2 vdd 0 lipipe_doenor4_1
cy2 y2 0 11f
xdly3 clk vbn vbp clkd3 vdd 0 lipipe_cdly
xgate3 a 0 0 0 clk clkd3 y3 vdd 0 lipipe_doenor4_1
cy3 y3 0 11f
xdly4 clk vbn vbp clkd4 vdd 0 lipipe_cdly
xgate4 a 0 0 0 clk clkd4 y4 vdd 0 lipipe_doenor4_1
cy4 y4 0 11f
xdly5 clk vbn vbp clkd5 vdd 0 lipipe_cdly
xgate5 a 0 0 0 clk clkd5 y5 vdd 0 lipipe_doenor4_1
cy5 y5 0 11f
xdly6 clk vbn vbp clkd6 vdd 0 lipipe_cdly
xgate6 a 0 0 0 clk clkd6 y6 vdd 0 lipipe_doenor4_1
cy6 y6 0 11f
xdly7 clk vbn vbp clkd7 vdd 0 lipipe_cdly
xgate7 a 0 0 0 clk clkd7 y7 vdd 0 lipipe_doenor4_1
cy7 y7 0 11f
xdly8 clk vbn vbp clkd8 vdd 0 lipipe_cdly
xgate8 a 0 0 0 clk clkd8 y8 vdd 0 lipipe_doenor4_1
cy8 y8 0 11f
xdly9 clk vbn vbp clkd9 vdd 0 lipipe_cdly
xgate9 a 0 0 0 clk clkd9 y9 vdd 0 lipipe_doenor4_1
cy9 y9 0 11f
xdly10 clk vbn vbp clkd10 vdd 0 lipipe_cdly
xgate10 a 0 0 0 clk clkd10 y10 vdd 0 lipipe_doenor4_1
cy10 y10 0 11f
xdly11 clk vbn vbp clkd11 vdd 0 lipipe_cdly
xgate11 a 0 0 0 clk clkd11 y11 vdd 0 lipipe_doenor4_1
cy11 y11 0 11f
xdly12 clk vbn vbp clkd12 vdd 0 lipipe_cdly
xgate12 a 0 0 0 clk clkd12 y12 vdd 0 lipipe_doenor4_1
cy12 y12 0 11f
xdly13 clk vbn vbp clkd13 vdd 0 lipipe_cdly
xgate13 a 0 0 0 clk clkd13 y13 vdd 0 lipipe_doenor4_1
cy13 y13 0 11f
xdly14 clk vbn vbp clkd14 vdd 0 lipipe_cdly
xgate14 a 0 0 0 clk clkd14 y14 vdd 0 lipipe_doenor4_1
cy14 y14 0 11f
xdly15 clk vbn vbp clkd15 vdd 0 lipipe_cdly
xgate15 a 0 0 0 clk clkd15 y15 vdd 0 lipipe_doenor4_1
cy15 y15 0 11f
xdly16 clk vbn vbp clkd16 vdd 0 lipipe_cdly
xgate16 a 0 0 0 clk clkd16 y16 vdd 0 lipipe_doenor4_1
cy16 y16 0 11f

* Keeper inverter threshold, a copy of MPI and MNI of the NOR4 with input and output joined
xthp th th vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xthn th th 0 0 sg13_lv_nmos w=0.3u l=0.13u

* clock at 400 MHz, 50% DTC, 50 ps edges, and every input high
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
va a 0 {vdd}

.tran 1p 5.6n

* The first gate's margin in cycle 2, when every cell switches on the same edge.
.meas tran clk_rise_s when v(clk)='vdd/2' rise=2
.meas tran clk_fall_s when v(clk)='vdd/2' fall=2
.meas tran clkd_rise_s when v(clkd1)='vdd/2' rise=2
.meas tran clkd_fall_s when v(clkd1)='vdd/2' fall=2
.meas tran nod_fall_s when v(xgate1.nod)=v(th) fall=1 td=2.5n
.meas tran tdis_ps param='(nod_fall_s - clk_rise_s)*1e12'
.meas tran dclk_rise_ps param='(clkd_rise_s - clk_rise_s)*1e12'
.meas tran dclk_fall_ps param='(clkd_fall_s - clk_fall_s)*1e12'
.meas tran margin_rise_ps param='dclk_rise_ps - tdis_ps'
.meas tran margin_fall_ps param='dclk_fall_ps - tdis_ps'

* bias ripple over cycle 2
.meas tran vbn_ripple_v pp v(vbn) from=3n to=5.5n
.meas tran vbn_ripple_mv param='vbn_ripple_v*1e3'
.meas tran vbp_ripple_v pp v(vbp) from=3n to=5.5n
.meas tran vbp_ripple_mv param='vbp_ripple_v*1e3'

.end
