* test case for the device rows: a width that is not a length

.SUBCKT rows_garbled A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=wide l=0.13u ng=1
.ENDS
