* a pair on a tail of two bias devices, and a diode that sets the bias, in the differential template
.subckt rasinel_case_differential_pair NBIAS INP INN OUTP OUTN VDD VSS
XMB NBIAS NBIAS VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMT1 TAIL NBIAS VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMT2 TAIL NBIAS VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
