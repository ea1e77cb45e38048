* test case for the device rows: an inverter, a series pair and a two-finger device

.SUBCKT rows_pair A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN2 Y B MID VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN3 MID A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP2 Z B VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.30u ng=2
.ENDS
