* stand-in for rasinel_cmlbias: a loop of gain 100 with poles at 1 MHz (NBIAS) and 100 MHz (REP)
.subckt rasinel_cmlbias NBIAS VDD VSS
gamp VSS NBIAS REP VSS 1m
rout NBIAS VSS 100k
cout NBIAS VSS 1.591549e-12
estage DRIVE VSS NBIAS VSS -1
rrep DRIVE REP 1k
crep REP VSS 1.591549e-12
rtail TAIL VSS 1k
.ends
