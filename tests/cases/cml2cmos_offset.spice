* ideal comparator that switches when INP exceeds INN by 61.80 mV, from 4 % to 93 % of VDD
* 61.80 mV is 0.2 V times sin(pi / 10), so a 0.2 V sine leaves Y high for 40 % of each period
.subckt rasinel_cml2cmos_1 INP INN Y NBIAS VDD VSS
bcompare DRIVE VSS v={v(VDD,VSS) * (0.04 + 0.89 * (0.5 + 0.5 * tanh((v(INP,INN) - 0.061803) / 1e-4)))}
rout DRIVE Y 10
.ends

* fixed bias
.subckt rasinel_cmlbias NBIAS VDD VSS
vbias NBIAS VSS 0.7
.ends
