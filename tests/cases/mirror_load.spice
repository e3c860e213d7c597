* five-transistor mirror-load stage in the differential template
.subckt rasinel_case_mirror_load INP INN OUT NBIAS VDD VSS
XM1 DIODE INP TAIL VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XM2 OUT INN TAIL VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMT TAIL NBIAS VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP1 DIODE DIODE VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XP2 OUT DIODE VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ends
