* rasinel_sccerrb_1 schematic, SCCER flip-flop with active-low asynchronous reset
.subckt rasinel_sccerrb_1 D CLK RESET_B Q Q_N VDD VSS
XMN1 CLKB1 CLK n5 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN2 n5 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP1 CLKB1 CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN3 CLKB2 CLKB1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 CLKB2 CLKB1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN4 CLKBD CLKB2 n6 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMN18 n6 CLKB2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP3 CLKBD CLKB2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN5 DB D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP4 DB D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN6 R RESET_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP5 R RESET_B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMP6 X VSS p2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP7 p2 VSS VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN7 X SB n3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN8 n3 D n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN9 n2 CLKBD n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN10 n1 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN11 S DB n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP8 p1 R VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP9 S SB p1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP10 S X p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN12 S R VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMN13 S SB n4 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMN14 n4 X VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMN15 SB S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP11 SB S VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMN16 Q SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP12 Q SB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN17 Q_N S VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP13 Q_N S VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ends
