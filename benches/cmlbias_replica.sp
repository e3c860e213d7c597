* rasinel_cmlbias replica swing, tail current and supply current

xdut NBIAS VDD VSS rasinel_cmlbias
vdd VDD 0 {vdd}
vss VSS 0 0

* one CML tail on NBIAS, its drain held at the replica's tail node
etail COPY 0 xdut.TAIL 0 1
vtail COPY DRAIN 0
xt1 DRAIN NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
xt2 DRAIN NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
xt3 DRAIN NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
xt4 DRAIN NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
xt5 DRAIN NBIAS VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1

.control
set noaskquit
op
let supply = v(VDD)
let swing_pct = 100 * (supply - v(xdut.REP)) / supply
let reference_pct = 100 * (supply - v(xdut.REF)) / supply
let tail_ua = 1e6 * i(vtail)
let nbias_v = v(NBIAS)
let supply_ua = -1e6 * i(vdd)
echo "swing_pct = $&swing_pct"
echo "reference_pct = $&reference_pct"
echo "tail_ua = $&tail_ua"
echo "nbias_v = $&nbias_v"
echo "supply_ua = $&supply_ua"
.endc
.end
