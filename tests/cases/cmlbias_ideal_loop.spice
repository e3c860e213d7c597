* stand-in for rasinel_cmlbias: a divider of one unit over two, and a tail that holds the load's end 12 mV above the tap
.subckt rasinel_cmlbias NBIAS VDD VSS
rload VDD REP 2k
rtop VDD REF 2k
rbottom REF VSS 4k
voffset SHIFTED REF 12m
gtail REP TAIL REP SHIFTED 100
rtail TAIL VSS 1
vnbias NBIAS VSS 0.7
.ends
