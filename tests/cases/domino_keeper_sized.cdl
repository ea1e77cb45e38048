* Domino OR4 sized for a round KPDN: footer 1.2 um, inputs 2.4 um in all, keeper 0.3/1.5 um on X, so KPDN = 0.2 * 0.13 / 0.8

.SUBCKT lipipe_domor4_1 A B C D CLK X VDD VSS
*.PININFO A:I B:I C:I D:I CLK:I X:O VDD:B VSS:B
MNF FOOT CLK VSS VSS sg13_lv_nmos m=2 w=0.6u l=0.13u ng=1
MNA NOD A FOOT VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MNB NOD B FOOT VSS sg13_lv_nmos m=1 w=600n l=130n ng=1
MNC FOOT C NOD VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MND NOD D FOOT VSS sg13_lv_nmos m=1
+ w=0.6u l=0.13u ng=1
MPC NOD CLK VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MPK VDD X NOD VDD sg13_lv_pmos m=1 w=0.3u l=1.5u ng=1
MPX X NOD VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNX X NOD VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
