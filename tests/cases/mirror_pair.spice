* a pair on a tail of two bias devices with diode loads
.subckt rasinel_case_mirror_pair INP INN OUTP OUTN NBIAS VDD VSS
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMT1 TAIL NBIAS VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMT2 TAIL NBIAS VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP1 OUTN OUTN VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XP2 OUTP OUTP VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ends
