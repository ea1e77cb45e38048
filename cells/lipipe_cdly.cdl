* lipipe_cdly: CLKD follows CLK after one current-starved inverter and a restoring inverter

.SUBCKT lipipe_cdly CLK VBN VBP CLKD VDD VSS
*.PININFO CLK:I VBN:I VBP:I CLKD:O VDD:B VSS:B

* starved inverter
MPS1 P1 VBP VDD VDD sg13_lv_pmos m=1 w=4.48u l=0.13u ng=4
MP1 S1 CLK P1 VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MN1 S1 CLK N1 VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MNS1 N1 VBN VSS VSS sg13_lv_nmos m=1 w=2.96u l=0.30u ng=4

* restoring inverter
MPR1 CLKD S1 VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MNR1 CLKD S1 VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
.ENDS
