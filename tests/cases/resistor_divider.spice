* rppd divider on the gate of an NMOS, two units above one, each unit 0.5 x 1.5 um
.subckt rasinel_case_resistor_divider Y VDD VSS
XMN1 Y MID VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XRTOP_1 VDD RTOP_1 VSS rppd w=0.5u l=1.5u b=0 m=1
XRTOP_2 RTOP_1 MID VSS rppd w=0.5u l=1.5u b=0 m=1
XRBOTTOM MID VSS VSS rppd w=0.5u l=1.5u b=0 m=1
.ends
