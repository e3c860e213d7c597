* stand-in for rasinel_cmlbias: gain 100 with a pole at 1 MHz, and a notch of Q 1 at 30 MHz before REP
* unity crossings at 26.1, 36.6 and 94.3 MHz with margins of 17.6, 159.9 and 110.1 degrees
.subckt rasinel_cmlbias NBIAS VDD VSS
gamp VSS NBIAS REP VSS 1m
rout NBIAS VSS 100k
cout NBIAS VSS 1.591549e-12
estage DRIVE VSS NBIAS VSS -1
rnotch DRIVE REP 530.5165
lnotch REP NOTCH 2.814477e-6
cnotch NOTCH VSS 10e-12
rtail TAIL VSS 1k
.ends
