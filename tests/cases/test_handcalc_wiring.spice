* three capacitors on s1, one of them written over two lines, and one elsewhere
.subckt lipipe_cdly CLK VBN VBP CLKD VDD VSS
X0 s1 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 CLK s1 0.25f
Cw1 s1 VSS
+ 5e-16
Cw2 VDD S1 1.5e-16
Cw3 VDD VSS 2f
.ends lipipe_cdly
