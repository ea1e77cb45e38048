ΔCLK against the discharge of a lipipe_doenor4_1 clocked by its own lipipe_cdly

* supplies, the bias cell on its own source so that its current is seen alone
vdd vdd 0 {vdd}
vbias vddb 0 {vdd}

xbias vbn vbp vddb 0 lipipe_bias
xdly clk vbn vbp clkd vdd 0 lipipe_cdly
xgate a 0 0 0 clk clkd y vdd 0 lipipe_doenor4_1

* four DOE inputs and 5 fF of wire, as in the timing bench
cy y 0 11f

* Keeper inverter threshold. The pair is a copy of MPI and MNI of the NOR4 with input and
* output joined, so it sits at the switching threshold; a test checks the copy against the
* schematic.
xthp th th vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xthn th th 0 0 sg13_lv_nmos w=0.3u l=0.13u

* clock at 400 MHz, 50% DTC, 50 ps edges, rising at 0.5, 3.0 and 5.5 ns
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)

* A is high only in cycle 2 and changes while CLK is low, so the gate evaluates 0 in
* cycle 2 and 1 in cycle 3.
va a 0 pwl(0 0 2n 0 2.05n {vdd} 4.5n {vdd} 4.55n 0)

.tran 1p 7.6n

* discharge and delay in cycle 2
.meas tran keeper_threshold_v find v(th) at=1n
.meas tran clk_rise_s when v(clk)='vdd/2' rise=2
.meas tran clk_fall_s when v(clk)='vdd/2' fall=2
.meas tran clkd_rise_s when v(clkd)='vdd/2' rise=2
.meas tran clkd_fall_s when v(clkd)='vdd/2' fall=2
.meas tran nod_fall_s when v(xgate.nod)=v(th) fall=1 td=2.5n
.meas tran tdis_ps param='(nod_fall_s - clk_rise_s)*1e12'
.meas tran dclk_rise_ps param='(clkd_rise_s - clk_rise_s)*1e12'
.meas tran dclk_fall_ps param='(clkd_fall_s - clk_fall_s)*1e12'
.meas tran margin_rise_ps param='dclk_rise_ps - tdis_ps'
.meas tran margin_fall_ps param='dclk_fall_ps - tdis_ps'

* Y while the gate evaluates 0, which a short ΔCLK would pulse high
.meas tran y_pulse_v max v(y) from=2.5n to=4.3n

* precharge after cycle 2
.meas tran nod_high_s when v(xgate.nod)='0.9*vdd' rise=1 td=2.5n
.meas tran precharge_ps param='(nod_high_s - clkd_fall_s)*1e12'

* output stage in cycle 3
.meas tran clkd_rise_3_s when v(clkd)='vdd/2' rise=3
.meas tran clkd_fall_3_s when v(clkd)='vdd/2' fall=3
.meas tran y_rise_s when v(y)='vdd/2' rise=1 td=5n
.meas tran y_fall_s when v(y)='vdd/2' fall=1 td=5n
.meas tran tout_rise_ps param='(y_rise_s - clkd_rise_3_s)*1e12'
.meas tran tout_fall_ps param='(y_fall_s - clkd_fall_3_s)*1e12'

* Highest two-phase rate. Half a period must hold the rising ΔCLK and Y's rise (output
* ready), and the falling ΔCLK and NOD's precharge (precharge window).
.meas tran rate_output_ghz param='1000/(2*(dclk_rise_ps + tout_rise_ps))'
.meas tran rate_precharge_ghz param='1000/(2*(dclk_fall_ps + precharge_ps))'
.meas tran rate_ghz param='min(rate_output_ghz, rate_precharge_ghz)'

* bias over cycle 2
.meas tran vbn_v avg v(vbn) from=3n to=5.5n
.meas tran vbp_v avg v(vbp) from=3n to=5.5n
.meas tran bias_supply_a avg i(vbias) from=3n to=5.5n
.meas tran bias_supply_ua param='-bias_supply_a*1e6'

.end
