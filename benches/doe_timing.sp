DOE gate timing: discharge, output and precharge of lipipe_doenor2_1 and lipipe_doenor4_1

* supplies, each gate on its own so that its precharge charge is seen alone
vdd vdd 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd4 vdd4 0 {vdd}

* bias and one delay cell per gate
xbias vbn vbp vdd 0 lipipe_bias
xdly2 clk vbn vbp clkd2 vdd 0 lipipe_cdly
xdly4 clk vbn vbp clkd4 vdd 0 lipipe_cdly

* clock at 400 MHz, 50% DTC, 50 ps edges
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)

* Input A is high in odd cycles and low in even ones, and changes while CLK is low,
* so each gate evaluates 0 in cycle 3 (CLK rises at 5.5 ns) and 1 in cycle 4 (8.0 ns).
va a 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)

* gates
xnor2 a 0 clk clkd2 y2 vdd2 0 lipipe_doenor2_1
xnor4 a 0 0 0 clk clkd4 y4 vdd4 0 lipipe_doenor4_1

* Load of four DOE inputs and 5 fF of wire. Four lipipe_doenor4_1 inputs clocked on the
* other phase drew 3.0 fF of charge per volt on Y's rising edge and 5.7 fF on its falling
* edge (schematic, tt), so 11 fF takes the larger with the wire.
cy2 y2 0 11f
cy4 y4 0 11f

* Keeper inverter threshold. Each pair is a copy of MPI and MNI of its gate with input and
* output joined, so it sits at the switching threshold. The copies must follow the
* schematics, which the hand calculation's test checks against this deck's printout.
xth2p th2 th2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xth2n th2 th2 0 0 sg13_lv_nmos w=0.3u l=0.13u
xth4p th4 th4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xth4n th4 th4 0 0 sg13_lv_nmos w=0.3u l=0.13u

.tran 1p 10.4n

* thresholds
.meas tran nor2_keeper_threshold_v find v(th2) at=1n
.meas tran nor4_keeper_threshold_v find v(th4) at=1n

* discharge in cycle 3
.meas tran clk_rise_s when v(clk)='vdd/2' rise=1 td=5n
.meas tran nor2_nod_fall_s when v(xnor2.nod)=v(th2) fall=1 td=5n
.meas tran nor4_nod_fall_s when v(xnor4.nod)=v(th4) fall=1 td=5n
.meas tran nor2_tdis_ps param='(nor2_nod_fall_s - clk_rise_s)*1e12'
.meas tran nor4_tdis_ps param='(nor4_nod_fall_s - clk_rise_s)*1e12'

* precharge after cycle 3
.meas tran nor2_clkd_fall_s when v(clkd2)='vdd/2' fall=1 td=5n
.meas tran nor4_clkd_fall_s when v(clkd4)='vdd/2' fall=1 td=5n
.meas tran nor2_nod_high_s when v(xnor2.nod)='0.9*vdd' rise=1 td=5n
.meas tran nor4_nod_high_s when v(xnor4.nod)='0.9*vdd' rise=1 td=5n
.meas tran nor2_precharge_ps param='(nor2_nod_high_s - nor2_clkd_fall_s)*1e12'
.meas tran nor4_precharge_ps param='(nor4_nod_high_s - nor4_clkd_fall_s)*1e12'

* NOD capacitance, the gate's supply charge over NOD's swing in that precharge
* Each gate's supply current is integrated only while its CLKD is low after CLK falls at
* 6.75 ns, so the series nodes, which CLK recharges first, stay out of the charge whatever
* ΔCLK is. The window closes before CLK rises again. Each integrator has a resistor for a
* DC path, whose time constant is far beyond the run.
bq2 0 q2 i = (time > 6.7n && v(clkd2) < {vdd/2}) ? i(vdd2) : 0
bq4 0 q4 i = (time > 6.7n && v(clkd4) < {vdd/2}) ? i(vdd4) : 0
cq2 q2 0 1
cq4 q4 0 1
rq2 q2 0 1e12
rq4 q4 0 1e12
.meas tran nor2_precharge_q find v(q2) at=7.95n
.meas tran nor4_precharge_q find v(q4) at=7.95n
.meas tran nor2_nod_start_v find v(xnor2.nod) when v(clkd2)='vdd/2' fall=1 td=6.7n
.meas tran nor4_nod_start_v find v(xnor4.nod) when v(clkd4)='vdd/2' fall=1 td=6.7n
.meas tran nor2_nod_end_v find v(xnor2.nod) at=7.95n
.meas tran nor4_nod_end_v find v(xnor4.nod) at=7.95n
.meas tran nor2_nod_cap_ff param='-nor2_precharge_q/(nor2_nod_end_v - nor2_nod_start_v)*1e15'
.meas tran nor4_nod_cap_ff param='-nor4_precharge_q/(nor4_nod_end_v - nor4_nod_start_v)*1e15'

* output stage in cycle 4
.meas tran nor2_clkd_rise_s when v(clkd2)='vdd/2' rise=1 td=7.5n
.meas tran nor4_clkd_rise_s when v(clkd4)='vdd/2' rise=1 td=7.5n
.meas tran nor2_clkd_fall_4_s when v(clkd2)='vdd/2' fall=1 td=7.5n
.meas tran nor4_clkd_fall_4_s when v(clkd4)='vdd/2' fall=1 td=7.5n
.meas tran nor2_y_rise_s when v(y2)='vdd/2' rise=1 td=7.5n
.meas tran nor4_y_rise_s when v(y4)='vdd/2' rise=1 td=7.5n
.meas tran nor2_y_fall_s when v(y2)='vdd/2' fall=1 td=7.5n
.meas tran nor4_y_fall_s when v(y4)='vdd/2' fall=1 td=7.5n
.meas tran nor2_tout_rise_ps param='(nor2_y_rise_s - nor2_clkd_rise_s)*1e12'
.meas tran nor4_tout_rise_ps param='(nor4_y_rise_s - nor4_clkd_rise_s)*1e12'
.meas tran nor2_tout_fall_ps param='(nor2_y_fall_s - nor2_clkd_fall_4_s)*1e12'
.meas tran nor4_tout_fall_ps param='(nor4_y_fall_s - nor4_clkd_fall_4_s)*1e12'

* delay of each gate's CLKD
.meas tran clk_rise_4_s when v(clk)='vdd/2' rise=1 td=7.5n
.meas tran nor2_dclk_ps param='(nor2_clkd_rise_s - clk_rise_4_s)*1e12'
.meas tran nor4_dclk_ps param='(nor4_clkd_rise_s - clk_rise_4_s)*1e12'

.end
