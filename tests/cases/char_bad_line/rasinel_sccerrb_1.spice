* rasinel_sccerrb_1 as signoff extract wrote it, with a line that names no device
.subckt rasinel_sccerrb_1 D CLK RESET_B Q Q_N VDD VSS
X0 sb s VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2083p ps=1.63u w=0.74u l=0.13u pre_layout=0
?? 0.3u l=0.13u pre_layout=0
X1 n2 clkbd n1 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 clkbd clkb2 VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1166p ps=1.12u w=0.42u l=0.13u pre_layout=0
X3 n4 sb s VSS sg13_lv_nmos ad=79.8f pd=0.8u as=0.1166p ps=1.12u w=0.42u l=0.13u pre_layout=0
X4 VSS CLK n5 VSS sg13_lv_nmos ad=0.1076p pd=1.12u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X5 VSS clkb1 clkb2 VSS sg13_lv_nmos ad=0.1166p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X6 Q sb VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2413p ps=1.63u w=0.74u l=0.13u pre_layout=0
X7 Q_N s VDD VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.3078p ps=1.73u w=0.84u l=0.13u pre_layout=0
X8 r RESET_B VDD VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.4214p ps=2.01u w=0.84u l=0.13u pre_layout=0
X9 clkbd clkb2 VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.1513p ps=1.5u w=1.12u l=0.13u pre_layout=0
X10 p1 x s VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.1513p ps=1.5u w=1.12u l=0.13u pre_layout=0
X11 x sb n3 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X12 VSS RESET_B r VSS sg13_lv_nmos ad=0.2083p pd=1.63u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X13 VDD r p1 VDD sg13_lv_pmos ad=0.4214p pd=2.01u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X14 VDD CLK clkb1 VDD sg13_lv_pmos ad=0.1513p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X15 n5 CLK clkb1 VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X16 s db n2 VSS sg13_lv_nmos ad=0.1166p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X17 s r VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=79.8f ps=0.8u w=0.42u l=0.13u pre_layout=0
X18 s sb p1 VDD sg13_lv_pmos ad=0.1513p pd=1.5u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X19 Q sb VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X20 db D VDD VDD sg13_lv_pmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=0.13u pre_layout=0
X21 db D VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X22 n3 D n2 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X23 VDD s sb VDD sg13_lv_pmos ad=0.3078p pd=1.73u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X24 p2 VSS VDD VDD sg13_lv_pmos ad=57f pd=0.68u as=0.1513p ps=1.5u w=0.3u l=0.13u pre_layout=0
X25 x VSS p2 VDD sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X26 n1 CLK VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1076p ps=1.12u w=0.74u l=0.13u pre_layout=0
X27 VSS x n4 VSS sg13_lv_nmos ad=79.8f pd=0.8u as=79.8f ps=0.8u w=0.42u l=0.13u pre_layout=0
X28 VSS s Q_N VSS sg13_lv_nmos ad=0.2413p pd=1.63u as=0.1428p ps=1.52u w=0.42u l=0.13u pre_layout=0
X29 VDD clkb1 clkb2 VDD sg13_lv_pmos ad=0.1513p pd=1.5u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Cw0 CLK D 1.66e-18
Cw1 CLK VDD 7.782e-17
Cw2 CLK VSS 5.4959e-16
Cw3 CLK clkb1 2.916e-17
Cw4 CLK clkb2 4.085e-17
Cw5 CLK clkbd 1.6546e-16
Cw6 CLK n1 1.173e-17
Cw7 CLK n2 5.313e-17
Cw8 CLK n5 1.81e-18
Cw9 CLK x 7.57e-18
Cw10 D VDD 2.1895e-16
Cw11 D VSS 1.9832e-16
Cw12 D clkb1 5.25e-18
Cw13 D clkbd 1.6999e-16
Cw14 D db 1.2207e-16
Cw15 D n2 1.9953e-16
Cw16 D p1 1.16e-18
Cw17 D sb 2.3274e-16
Cw18 D x 4.704e-16
Cw19 Q Q_N 7.698e-17
Cw20 Q VDD 1.1883e-16
Cw21 Q VSS 3.2038e-16
Cw22 Q s 2.133e-17
Cw23 Q sb 1.7791e-16
Cw24 Q_N VDD 1.9073e-16
Cw25 Q_N VSS 1.6136e-16
Cw26 Q_N r 9.53e-18
Cw27 Q_N s 6.284e-17
Cw28 Q_N sb 4.8653e-16
Cw29 RESET_B VDD 8.706e-17
Cw30 RESET_B VSS 1.177e-16
Cw31 RESET_B r 8.491e-17
Cw32 RESET_B s 2.1884e-16
Cw33 RESET_B sb 1.29e-16
Cw34 VDD VSS 6.6216e-16
Cw35 VDD clkb1 2.8183e-16
Cw36 VDD clkb2 2.1006e-16
Cw37 VDD clkbd 2.5285e-16
Cw38 VDD db 1.6069e-16
Cw39 VDD n2 3.24e-18
Cw40 VDD p1 1.9915e-16
Cw41 VDD p2 6.2e-18
Cw42 VDD r 3.2119e-16
Cw43 VDD s 2.6851e-16
Cw44 VDD sb 5.6663e-16
Cw45 VDD x 5.6173e-16
Cw46 VSS clkb1 3.9714e-16
Cw47 VSS clkb2 4.5105e-16
Cw48 VSS clkbd 4.3267e-16
Cw49 VSS db 2.1495e-16
Cw50 VSS n1 9.29e-18
Cw51 VSS n2 2.7507e-16
Cw52 VSS n3 3.69e-18
Cw53 VSS n4 2.06e-18
Cw54 VSS n5 7.54e-18
Cw55 VSS r 2.5646e-16
Cw56 VSS s 7.3221e-16
Cw57 VSS sb 5.4671e-16
Cw58 VSS x 3.7822e-16
Cw59 clkb1 clkb2 2.4287e-16
Cw60 clkb1 clkbd 8.2017e-16
Cw61 clkb1 n5 3.36e-18
Cw62 clkb1 sb 5.67e-18
Cw63 clkb1 x 8.94e-18
Cw64 clkb2 clkbd 1.5931e-16
Cw65 clkb2 n2 1.64e-18
Cw66 clkbd n2 3.1e-18
Cw67 clkbd p2 2.34e-18
Cw68 clkbd x 3.948e-17
Cw69 db n2 2.7017e-16
Cw70 db p1 2.735e-17
Cw71 db s 2.284e-17
Cw72 db sb 4.3724e-16
Cw73 db x 4.9673e-16
Cw74 n1 n2 4.36e-18
Cw75 n1 x 1.58e-18
Cw76 n2 n3 1.591e-17
Cw77 n2 s 6.89e-17
Cw78 n2 sb 1.1269e-16
Cw79 n2 x 2.4081e-16
Cw80 n3 x 7.3e-18
Cw81 n4 s 1.004e-17
Cw82 n4 x 2.36e-18
Cw83 p1 r 4.447e-17
Cw84 p1 s 3.187e-16
Cw85 p1 sb 2.878e-16
Cw86 p1 x 5.282e-17
Cw87 p2 x 3.11e-18
Cw88 r s 4.3861e-16
Cw89 r sb 4.1027e-16
Cw90 r x 1.0267e-16
Cw91 s sb 6.1025e-16
Cw92 s x 3.2069e-16
Cw93 sb x 5.3131e-16
.ends rasinel_sccerrb_1
