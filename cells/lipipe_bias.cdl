* lipipe_bias: a replica of the DOE pull-down path sets one current, mirrored into VBP and VBN

.SUBCKT lipipe_bias VBN VBP VDD VSS
*.PININFO VBN:O VBP:O VDD:B VSS:B

* reference branch, a scaled copy of one input over the footer, both gates at VDD
MPD VBP VBP VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNRA VBP VDD RX VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MNRF RX VDD VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1

* mirror into the NMOS diode
MPM VBN VBP VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MND VBN VBN VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.30u ng=1

* MOS decoupling
MNC VSS VBN VSS VSS sg13_lv_nmos m=1 w=0.74u l=2.00u ng=1
MPC VDD VBP VDD VDD sg13_lv_pmos m=1 w=1.12u l=2.00u ng=1
.ENDS
