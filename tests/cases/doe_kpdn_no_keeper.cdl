* the NOR4 case with the keeper removed

.SUBCKT lipipe_doenor4_1 A B C D CLK CLKD Y VDD VSS
*.PININFO A:I B:I C:I D:I CLK:I CLKD:I Y:O VDD:B VSS:B
MNF FOOT CLK VSS VSS sg13_lv_nmos m=2 w=0.6u l=0.13u ng=1
MNA NOD A FOOT VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MNB NOD B FOOT VSS sg13_lv_nmos m=1 w=600n l=130n ng=1
MNC FOOT C NOD VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MND NOD D FOOT VSS sg13_lv_nmos m=1
+ w=0.6u l=0.13u ng=1
MPC1 PRE1 CLK VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
MPD1 NOD CLKD PRE1 VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
MPI KB NOD VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MNI KB NOD VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MPN1 YB CLKD VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MPN2 YB NOD VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MNN1 MID CLKD VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MNN2 YB NOD MID VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MPY Y YB VDD VDD sg13_lv_pmos m=1 w=2.0u l=0.13u ng=2
MNY Y YB VSS VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=2
.ENDS
