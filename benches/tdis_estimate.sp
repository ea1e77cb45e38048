footed dynamic NOR4 at ss: discharge of the dynamic node and the CLKD to Y delay

* Runs on its own, not under signoff. Copy the kit's .spiceinit beside this deck,
* add "set num_threads=1" to it, and run "PDK=ihp-sg13g2 ngspice -b tdis_estimate.sp".

.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08

* DOE NOR4 with the kit's NOR4 device sizes
.subckt doe_nor4 a clk clkd nod y vdd keeper_w=0.30u

* precharge pair
xpclk pre clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xpclkd nod clkd pre vdd sg13_lv_pmos w=1.12u l=0.13u

* pull-down network, B to D held off
xna nod a foot 0 sg13_lv_nmos w=0.74u l=0.13u
xnb nod 0 foot 0 sg13_lv_nmos w=0.74u l=0.13u
xnc nod 0 foot 0 sg13_lv_nmos w=0.74u l=0.13u
xnd nod 0 foot 0 sg13_lv_nmos w=0.74u l=0.13u
xfoot foot clk 0 0 sg13_lv_nmos w=0.74u l=0.13u

* keeper and its inverter
xkn kb nod 0 0 sg13_lv_nmos w=0.74u l=0.13u
xkp kb nod vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xkeeper nod kb vdd vdd sg13_lv_pmos w={keeper_w} l=0.13u

* output stage
xgn nand nod mid 0 sg13_lv_nmos w=0.74u l=0.13u
xgc mid clkd 0 0 sg13_lv_nmos w=0.74u l=0.13u
xgpn nand nod vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xgpc nand clkd vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xyn y nand 0 0 sg13_lv_nmos w=0.74u l=0.13u
xyp y nand vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* Wiring of NOD. Net S1 of lipipe_cdly, two drains and two gates, extracted at 1.0 fF.
* NOD joins six drains and four gates across a wider cell, so it is given twice that.
cnod nod 0 2f
.ends

vdd vdd 0 {vdd}

* clocks at 400 MHz, CLKD an ideal copy of CLK 500 ps later
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
vclkd clkd 0 pulse(0 {vdd} 1n 50p 50p 1.2n 2.5n)

* input A: high through the first evaluation, low in the second
va a 0 pwl(0 {vdd} 2.6n {vdd} 2.65n 0)

* The keeper is not sized yet, so a second gate carries one twice as wide.
xgate a clk clkd nod y vdd doe_nor4 keeper_w=0.30u
xwide a clk clkd nod_wide y_wide vdd doe_nor4 keeper_w=0.60u

* one DOE input and a neighbour's wire on each Y
cy y 0 4f
cy_wide y_wide 0 4f

* A copy of the keeper inverter with its input tied to its output sits at its switching threshold.
xtn vm vm 0 0 sg13_lv_nmos w=0.74u l=0.13u
xtp vm vm vdd vdd sg13_lv_pmos w=1.12u l=0.13u

.tran 1p 5.5n

* discharge in the first evaluation
.meas tran keeper_threshold_v find v(vm) at=0.4n
.meas tran clk_rise_s when v(clk)='vdd/2' rise=1
.meas tran nod_fall_s when v(nod)=v(vm) fall=1
.meas tran nod_low_s when v(nod)='vdd/10' fall=1
.meas tran nod_wide_fall_s when v(nod_wide)=v(vm) fall=1
.meas tran nod_wide_low_s when v(nod_wide)='vdd/10' fall=1
.meas tran t_dis_ps param='(nod_fall_s - clk_rise_s)*1e12'
.meas tran t_low_ps param='(nod_low_s - clk_rise_s)*1e12'
.meas tran t_dis_wide_keeper_ps param='(nod_wide_fall_s - clk_rise_s)*1e12'
.meas tran t_low_wide_keeper_ps param='(nod_wide_low_s - clk_rise_s)*1e12'

* precharge after the first evaluation
.meas tran clkd_fall_first_s when v(clkd)='vdd/2' fall=1
.meas tran nod_rise_s when v(nod)='0.9*vdd' rise=1
.meas tran t_pre_ps param='(nod_rise_s - clkd_fall_first_s)*1e12'

* output stage in the second evaluation, NOD high
.meas tran clkd_rise_s when v(clkd)='vdd/2' rise=2
.meas tran clkd_fall_s when v(clkd)='vdd/2' fall=2
.meas tran y_rise_s when v(y)='vdd/2' rise=1
.meas tran y_fall_s when v(y)='vdd/2' fall=1
.meas tran t_out_rise_ps param='(y_rise_s - clkd_rise_s)*1e12'
.meas tran t_out_fall_ps param='(y_fall_s - clkd_fall_s)*1e12'

.end
