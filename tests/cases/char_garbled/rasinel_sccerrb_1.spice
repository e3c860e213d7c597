* rasinel_sccerrb_1 as signoff extract wrote it, cut off after its twelfth line
.subckt rasinel_sccerrb_1 D CLK RESET_B Q Q_N VDD VSS
X0 sb s VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2083p ps=1.63u w=0.74u l=0.13u pre_layout=0
X1 n2 clkbd n1 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 clkbd clkb2 VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1166p ps=1.12u w=0.42u l=0.13u pre_layout=0
X3 n4 sb s VSS sg13_lv_nmos ad=79.8f pd=0.8u as=0.1166p ps=1.12u w=0.42u l=0.13u pre_layout=0
X4 VSS CLK n5 VSS sg13_lv_nmos ad=0.1076p pd=1.12u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X5 VSS clkb1 clkb2 VSS sg13_lv_nmos ad=0.1166p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X6 Q sb VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2413p ps=1.63u w=0.74u l=0.13u pre_layout=0
X7 Q_N s VDD VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.3078p ps=1.73u w=0.84u l=0.13u pre_layout=0
X8 r RESET_B VDD VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.4214p ps=2.01u w=0.84u l=0.13u pre_layout=0
X9 clkbd clkb2 VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.1513p ps=1.5u w=1.12u l=0.13u pre_layout=0
