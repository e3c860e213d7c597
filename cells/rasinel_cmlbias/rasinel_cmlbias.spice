* rasinel_cmlbias schematic, replica bias for the CML cells
.subckt rasinel_cmlbias NBIAS VDD VSS

* replica half-cell
XRLOAD_1 VDD RLOAD_1 VSS rppd w=0.5e-6 l=1.5e-6
XRLOAD_2 RLOAD_1 REP VSS rppd w=0.5e-6 l=1.5e-6
XMR1 REP VDD TAIL VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMR2 REP VDD TAIL VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMR3 REP VDD TAIL VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMR4 REP VDD TAIL VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMT1 TAIL NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMT2 TAIL NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMT3 TAIL NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMT4 TAIL NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMT5 TAIL NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1

* reference divider
XRTOP_1 VDD RTOP_1 VSS rppd w=0.5e-6 l=1.5e-6
XRTOP_2 RTOP_1 REF VSS rppd w=0.5e-6 l=1.5e-6
XRBOTTOM_1 REF RBOTTOM_1 VSS rppd w=0.5e-6 l=1.5e-6
XRBOTTOM_2 RBOTTOM_1 RBOTTOM_2 VSS rppd w=0.5e-6 l=1.5e-6
XRBOTTOM_3 RBOTTOM_2 RBOTTOM_3 VSS rppd w=0.5e-6 l=1.5e-6
XRBOTTOM_4 RBOTTOM_3 RBOTTOM_4 VSS rppd w=0.5e-6 l=1.5e-6
XRBOTTOM_5 RBOTTOM_4 RBOTTOM_5 VSS rppd w=0.5e-6 l=1.5e-6
XRBOTTOM_6 RBOTTOM_5 VSS VSS rppd w=0.5e-6 l=1.5e-6

* amplifier bias branch
XRBIAS_1 VDD RBIAS_1 VSS rppd w=0.5e-6 l=1.5e-6
XRBIAS_2 RBIAS_1 RBIAS_2 VSS rppd w=0.5e-6 l=1.5e-6
XRBIAS_3 RBIAS_2 RBIAS_3 VSS rppd w=0.5e-6 l=1.5e-6
XRBIAS_4 RBIAS_3 NAMP VSS rppd w=0.5e-6 l=1.5e-6
XMB1 NAMP NAMP VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMB2 NAMP NAMP VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMB3 NAMP NAMP VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMB4 NAMP NAMP VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1

* amplifier tail
* a stack of four draws about a fiftieth of the bias branch's current
XMA1 ATAIL NAMP ASTACK1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMA2 ASTACK1 NAMP ASTACK2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMA3 ASTACK2 NAMP ASTACK3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMA4 ASTACK3 NAMP VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* input pair
* each side is two stacks of four, which act as 0.52 um gates, for gain and matching
XMI1 MIR REP P11 VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI2 P11 REP P12 VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI3 P12 REP P13 VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI4 P13 REP ATAIL VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI5 MIR REP P21 VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI6 P21 REP P22 VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI7 P22 REP P23 VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI8 P23 REP ATAIL VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI9 NBIAS REF N11 VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI10 N11 REF N12 VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI11 N12 REF N13 VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI12 N13 REF ATAIL VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI13 NBIAS REF N21 VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI14 N21 REF N22 VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI15 N22 REF N23 VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI16 N23 REF ATAIL VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1

* mirror load
XMP1 MIR MIR MSTACK VDD sg13_lv_pmos w=0.77u l=0.13u ng=1 m=1
XMP2 MSTACK MIR VDD VDD sg13_lv_pmos w=0.77u l=0.13u ng=1 m=1
XMP3 NBIAS MIR OSTACK VDD sg13_lv_pmos w=0.77u l=0.13u ng=1 m=1
XMP4 OSTACK MIR VDD VDD sg13_lv_pmos w=0.77u l=0.13u ng=1 m=1

* compensation on NBIAS
* NMOS only, because the differential template takes the bias net to NMOS gates alone
XMC1 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC2 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC3 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC4 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC5 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC6 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC7 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC8 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC9 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC10 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC11 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC12 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC13 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC14 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC15 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC16 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC17 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC18 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC19 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC20 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC21 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC22 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC23 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC24 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC25 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC26 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC27 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC28 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMC29 VSS NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
.ends
