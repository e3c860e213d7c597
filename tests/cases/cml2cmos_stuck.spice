* an output that never leaves VDD
.subckt rasinel_cml2cmos_1 INP INN Y NBIAS VDD VSS
rout VDD Y 10
.ends

* fixed bias
.subckt rasinel_cmlbias NBIAS VDD VSS
vbias NBIAS VSS 0.7
.ends
