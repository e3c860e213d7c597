* stand-in for rasinel_cmlbias: the two-pole loop with its sign reversed, positive feedback at DC
.subckt rasinel_cmlbias NBIAS VDD VSS
gamp VSS NBIAS REP VSS 1m
rout NBIAS VSS 100k
cout NBIAS VSS 1.591549e-12
estage DRIVE VSS NBIAS VSS 1
rrep DRIVE REP 1k
crep REP VSS 1.591549e-12
rtail TAIL VSS 1k
.ends
