* the extracted OR4 case with its keeper in two devices of the same length
.subckt lipipe_domor4_1 A B C D CLK X VDD VSS
X0 VDD X nod VDD sg13_lv_pmos ad=0.051p pd=0.64u as=0.051p ps=0.64u w=0.15u l=1u pre_layout=0
X1 nod A foot VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 foot D nod VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X3 VSS CLK foot VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X4 foot CLK VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X5 X nod VSS VSS sg13_lv_nmos ad=0.3515p pd=2.43u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X6 nod C foot VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X7 VDD CLK nod VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X8 nod CLK VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X9 foot B nod VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X10 X nod VDD VDD sg13_lv_pmos ad=0.532p pd=3.19u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X11 VDD X nod VDD sg13_lv_pmos ad=0.051p pd=0.64u as=0.051p ps=0.64u w=0.15u l=1u pre_layout=0
Cw29 VDD X 4.1086e-16
Cw31 VDD nod 5.0994e-16
Cw35 X nod 4.4639e-16
Cw36 foot nod 2.9261e-16
.ends lipipe_domor4_1
