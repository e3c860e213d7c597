* stand-in for rasinel_cmlbias: gain 100 with a pole at 1 MHz, and a peak of Q 10 at 500 MHz before REP
* unity crossings at 104, 445 and 537 MHz with margins of 89.3, 66.7 and -53.6 degrees
.subckt rasinel_cmlbias NBIAS VDD VSS
gamp VSS NBIAS REP VSS 1m
rout NBIAS VSS 100k
cout NBIAS VSS 1.591549e-12
estage DRIVE VSS NBIAS VSS -1
rpeak DRIVE PEAK 20
lpeak PEAK REP 63.66198e-9
crep REP VSS 1.591549e-12
rtail TAIL VSS 1k
.ends
