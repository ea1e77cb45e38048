* test case for the device rows: a device given as m=2 instead of fingers

.SUBCKT rows_multiplied A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos m=2 w=0.74u l=0.13u ng=1
.ENDS
