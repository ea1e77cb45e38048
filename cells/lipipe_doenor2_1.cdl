* lipipe_doenor2_1: DOE NOR2, Y = !(A | B) while CLK and CLKD are high, 0 in precharge

.SUBCKT lipipe_doenor2_1 A B CLK CLKD Y VDD VSS
*.PININFO A:I B:I CLK:I CLKD:I Y:O VDD:B VSS:B

* footer and pull-down network
MNF FOOT CLK VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MNA NOD A FOOT VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB NOD B FOOT VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1

* precharge, two series pairs on CLK and CLKD
MPC1 PRE1 CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPD1 NOD CLKD PRE1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPC2 PRE2 CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPD2 NOD CLKD PRE2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1

* keeper and its inverter
MPK NOD KB VDD VDD sg13_lv_pmos m=1 w=0.3u l=1.0u ng=1
MPI KB NOD VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MNI KB NOD VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1

* NAND2 of NOD and CLKD
MPN1 YB CLKD VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPN2 YB NOD VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MNN1 MID CLKD VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNN2 YB NOD MID VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1

* output inverter
MPY Y YB VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNY Y YB VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
