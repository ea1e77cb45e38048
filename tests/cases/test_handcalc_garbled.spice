* a capacitor on s1 whose value is garbled
.subckt lipipe_cdly CLK VBN VBP CLKD VDD VSS
Cw0 CLK s1 2.5e-1x6
Cw1 s1 VSS 5e-16
.ends lipipe_cdly
