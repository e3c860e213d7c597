* switches of known resistance into the load, 50 fF inside charged from VDD on each rise of A, and 2 fF on A
.subckt rasinel_test_switch A Y VDD VSS
sup VDD Y A VSS up
sdown Y VSS VSS A down
sinner VDD inner A VSS inner_on
sdrain inner VSS VSS A down
cinner inner VSS 50f
ca A VSS 2f
.model up sw vt=0.6 vh=0 ron=10k roff=1e15
.model down sw vt=-0.6 vh=0 ron=5k roff=1e15
.model inner_on sw vt=0.6 vh=0 ron=1k roff=1e15
.ends
