* rasinel_sccerrb_1 first capture after a held D, light loads, 20 ps clock ramp

.param tramp={20p/0.6}

vdd VDD 0 {vdd}
vss VSS 0 0

* reset released at 0.3 ns with CLK low
vrst RESET_B 0 pwl(0 0 0.3n 0 0.35n {vdd})

* capture of 1: D high from the start, first rising edge at 5 ns
vclk1 CLK1 0 pwl(0 0 {5n-tramp/2} 0 {5n+tramp/2} {vdd})
vd1 D1 0 {vdd}

* capture of 0: edge at 2 ns stores the 1 that D brought at 1 ns, D falls at 2.8 ns, next edge at 8 ns
vclk0 CLK0 0 pwl(0 0 {2n-tramp/2} 0 {2n+tramp/2} {vdd} {3n-tramp/2} {vdd} {3n+tramp/2} 0
+ {8n-tramp/2} 0 {8n+tramp/2} {vdd})
vd0 D0 0 pwl(0 0 0.975n 0 1.025n {vdd} 2.775n {vdd} 2.825n 0)

* 1 fF on both outputs, the Liberty's smallest load
xone D1 CLK1 RESET_B Q1 QN1 VDD VSS rasinel_sccerrb_1
cq1 Q1 0 1f
cqn1 QN1 0 1f
xzero D0 CLK0 RESET_B Q0 QN0 VDD VSS rasinel_sccerrb_1
cq0 Q0 0 1f
cqn0 QN0 0 1f

* Q into 5 fF with Q_N open, as the routed block connects most of its registers
xoneblock D1 CLK1 RESET_B QB1 QNB1 VDD VSS rasinel_sccerrb_1
cqb1 QB1 0 5f
xzeroblock D0 CLK0 RESET_B QB0 QNB0 VDD VSS rasinel_sccerrb_1
cqb0 QB0 0 5f

.options method=gear reltol=1e-4
.control
set noaskquit
tran 2p 10n 0 5p

* the measures run in time order, because ngspice fails a find at a time earlier than the measure before it
meas tran vdd_level find v(VDD) at=1n
let vhi = 0.9 * vdd_level
let vlo = 0.1 * vdd_level

* the 1 stored at 2 ns, which the capture of 0 must overwrite
meas tran qstored find v(Q0) at=3.4n
meas tran qbstored find v(QB0) at=3.4n

* outputs 1.4 ns after the capturing edge
meas tran q1 find v(Q1) at=6.4n
meas tran qn1 find v(QN1) at=6.4n
meas tran qb1 find v(QB1) at=6.4n
meas tran q0 find v(Q0) at=9.4n
meas tran qn0 find v(QN0) at=9.4n
meas tran qb0 find v(QB0) at=9.4n

let errors = 0
if (q1 < vhi) | (qn1 > vlo)
  let errors = errors + 1
  echo "note: capture of 1 missed, 1 fF on both outputs"
end
if qb1 < vhi
  let errors = errors + 1
  echo "note: capture of 1 missed, 5 fF on Q"
end
if (q0 > vlo) | (qn0 < vhi) | (qstored < vhi)
  let errors = errors + 1
  echo "note: capture of 0 missed, 1 fF on both outputs"
end
if (qb0 > vlo) | (qbstored < vhi)
  let errors = errors + 1
  echo "note: capture of 0 missed, 5 fF on Q"
end
echo "errors = $&errors"
.endc
.end
