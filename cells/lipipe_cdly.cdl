* lipipe_cdly: CLKD follows CLK after two current-starved inverters, each restored by a plain inverter

.SUBCKT lipipe_cdly CLK VBN VBP CLKD VDD VSS
*.PININFO CLK:I VBN:I VBP:I CLKD:O VDD:B VSS:B

* first starved stage
MPS1 P1 VBP VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.30u ng=1
MP1 S1 CLK P1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN1 S1 CLK N1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNS1 N1 VBN VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.30u ng=1
MPR1 R1 S1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNR1 R1 S1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1

* second starved stage
MPS2 P2 VBP VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.30u ng=1
MP2 S2 R1 P2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN2 S2 R1 N2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNS2 N2 VBN VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.30u ng=1
MPR2 CLKD S2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNR2 CLKD S2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
