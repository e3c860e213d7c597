* nets of symmetry_pair.stick as an extracted netlist names them, for rasinel symmetry --netlist
.subckt rasinel_case_symmetry_pair INP INN OUTP OUTN VDD VSS
X0 outn INP tail VSS sg13_lv_nmos w=0.5u l=0.13u
X1 outp INN tail VSS sg13_lv_nmos w=0.5u l=0.13u
C0 outn VSS 0.1f
.ends
