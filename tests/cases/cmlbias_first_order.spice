* stand-in for rasinel_cmlbias: NBIAS follows half the supply through 50 kohm into 1 pF, a 50 ns time constant
.subckt rasinel_cmlbias NBIAS VDD VSS
ehalf HALF VSS VDD VSS 0.5
rfollow HALF NBIAS 50k
cfollow NBIAS VSS 1p
.ends
