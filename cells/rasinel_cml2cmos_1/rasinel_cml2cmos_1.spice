* rasinel_cml2cmos_1 schematic, CML pair to a CMOS output rated for 30 fF
.subckt rasinel_cml2cmos_1 INP INN Y NBIAS VDD VSS

* mirror-load stage A
XMI1 OUTA INP TAILA VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI2 OUTA INP TAILA VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI3 OUTA INP TAILA VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI4 OUTA INP TAILA VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI5 MIRA INN TAILA VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI6 MIRA INN TAILA VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI7 MIRA INN TAILA VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI8 MIRA INN TAILA VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMP1 MIRA MIRA VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2 MIRA MIRA VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP3 MIRA MIRA VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP4 MIRA MIRA VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP5 OUTA MIRA VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP6 OUTA MIRA VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP7 OUTA MIRA VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP8 OUTA MIRA VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMT1 TAILA NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMT2 TAILA NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMT3 TAILA NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1

* mirror-load stage B, inputs swapped
XMI9 OUTB INN TAILB VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI10 OUTB INN TAILB VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI11 OUTB INN TAILB VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI12 OUTB INN TAILB VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI13 MIRB INP TAILB VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI14 MIRB INP TAILB VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI15 MIRB INP TAILB VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMI16 MIRB INP TAILB VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMP9 MIRB MIRB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP10 MIRB MIRB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP11 MIRB MIRB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP12 MIRB MIRB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP13 OUTB MIRB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP14 OUTB MIRB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP15 OUTB MIRB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP16 OUTB MIRB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMT4 TAILB NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMT5 TAILB NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XMT6 TAILB NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1

* first inverters
XMF1 TRUE OUTA VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMF2 TRUE OUTA VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMF3 COMP OUTB VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMF4 COMP OUTB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1

* cross-coupled inverters
XMC1 COMP TRUE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMC2 COMP TRUE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMC3 TRUE COMP VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMC4 TRUE COMP VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

* driver and its mirrored dummy
XMD1 DRIVE TRUE VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMD2 DRIVE TRUE VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMD3 DUMMY COMP VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMD4 DUMMY COMP VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1

* output stage
XMO1 Y DRIVE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMO2 Y DRIVE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMO3 Y DRIVE VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMO4 Y DRIVE VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMO5 Y DRIVE VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
