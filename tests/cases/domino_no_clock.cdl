* A Domino OR4 schematic that has lost its clock pin, for the characteriser's tests

.SUBCKT lipipe_domor4_1 A B C D X VDD VSS
*.PININFO A:I B:I C:I D:I X:O VDD:B VSS:B
MNA NOD A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPX X NOD VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNX X NOD VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
