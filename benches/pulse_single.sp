DOE precharge pulse with a single precharge device: the NOR4 of the pulse bench, NOD precharged on CLK alone

* lipipe_doenor4_1 with its two series pairs replaced by one PMOS on CLK of their total
* width. Every other device must stay equal to the schematic.
.subckt doe_nor4_single_precharge A B C D CLK CLKD Y VDD VSS

* footer and pull-down network
XMNF FOOT CLK VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
XMNA NOD A FOOT VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMNB NOD B FOOT VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMNC NOD C FOOT VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMND NOD D FOOT VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1

* precharge on CLK alone
XMPC NOD CLK VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2

* keeper and its inverter
XMPK NOD KB VDD VDD sg13_lv_pmos m=1 w=0.3u l=1.0u ng=1
XMPI KB NOD VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
XMNI KB NOD VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1

* NAND2 of NOD and CLKD
XMPN1 YB CLKD VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
XMPN2 YB NOD VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
XMNN1 MID CLKD VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMNN2 YB NOD MID VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1

* output inverter
XMPY Y YB VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
XMNY Y YB VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ends doe_nor4_single_precharge

vdd vdd 0 {vdd}

* bias and delay as in the chain
xbias vbn vbp vdd 0 lipipe_bias
xdly clk vbn vbp clkd vdd 0 lipipe_cdly

* clock at 400 MHz, 50% DTC, 50 ps edges
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)

* A high throughout, so Y evaluates 0 in every cycle
va a 0 {vdd}
xnor4 a 0 0 0 clk clkd y vdd 0 doe_nor4_single_precharge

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
