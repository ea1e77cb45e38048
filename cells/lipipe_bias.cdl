* lipipe_bias: one reference current mirrored into the diode-connected VBN and VBP devices

.SUBCKT lipipe_bias VBN VBP VDD VSS
*.PININFO VBN:O VBP:O VDD:B VSS:B

* reference branch, its current set by the long-channel NMOS
MNREF VBP VDD VSS VSS sg13_lv_nmos m=1 w=0.74u l=1.00u ng=1
MPD VBP VBP VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.30u ng=1

* mirror into the NMOS diode
MPM VBN VBP VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.30u ng=1
MND VBN VBN VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.30u ng=1

* MOS decoupling
MNC VSS VBN VSS VSS sg13_lv_nmos m=1 w=0.74u l=2.00u ng=1
MPC VDD VBP VDD VDD sg13_lv_pmos m=1 w=1.12u l=2.00u ng=1
.ENDS
