* lipipe_domor4_1 with a wider MNA than the DOE gate's, whose FOOT level the energy estimate borrows

.SUBCKT lipipe_domor4_1 A B C D CLK X VDD VSS
*.PININFO A:I B:I C:I D:I CLK:I X:O VDD:B VSS:B

* footer and pull-down network
MNF FOOT CLK VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MNA NOD A FOOT VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=1
MNB NOD B FOOT VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNC NOD C FOOT VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MND NOD D FOOT VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1

* precharge on CLK
MPC NOD CLK VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2

* keeper, driven by X
MPK NOD X VDD VDD sg13_lv_pmos m=1 w=0.3u l=1.0u ng=1

* output inverter
MPX X NOD VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNX X NOD VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
