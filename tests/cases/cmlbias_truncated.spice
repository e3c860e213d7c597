* stand-in for rasinel_cmlbias cut short: the subcircuit has no end
.subckt rasinel_cmlbias NBIAS VDD VSS
gamp VSS NBIAS REP VSS 1m
rout NBIAS VSS 100k
cout NBIAS VSS 1.591549e-12
estage DRIVE VSS NBIAS
