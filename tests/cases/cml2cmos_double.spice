* comparator on the magnitude of INP minus INN, which toggles twice in each input period
.subckt rasinel_cml2cmos_1 INP INN Y NBIAS VDD VSS
bcompare DRIVE VSS v={v(VDD,VSS) * (0.5 + 0.5 * tanh((abs(v(INP,INN)) - 0.1) / 1e-4))}
rout DRIVE Y 10
.ends

* fixed bias
.subckt rasinel_cmlbias NBIAS VDD VSS
vbias NBIAS VSS 0.7
.ends
