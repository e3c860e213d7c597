* rasinel_sccerrb_1 capture under a 0 to VDD sinusoidal clock at freq, 64 cycles of pseudo-random D
* made by python3 benches/make_sccerrb_1_sine.py

.param tp={1/freq}

xdut D CLK RESET_B Q Q_N VDD VSS rasinel_sccerrb_1
vdd VDD 0 {vdd}
vss VSS 0 0
cq Q 0 30f
cqn Q_N 0 30f
vtp TP 0 {tp}

* CLK crosses VDD/2 rising at (k + 0.25) periods for edge k; edge 0 falls in the reset
vclk CLK 0 sin({vdd/2} {vdd/2} {freq} 0 0 -90)

* D for edge k moves at the crest after edge k - 1, which leaves a quarter period of hold
vd D 0 pwl(0 {1*vdd}
+ {(3-0.5)*tp-20p} {1*vdd} {(3-0.5)*tp+20p} {0*vdd}
+ {(4-0.5)*tp-20p} {0*vdd} {(4-0.5)*tp+20p} {1*vdd}
+ {(5-0.5)*tp-20p} {1*vdd} {(5-0.5)*tp+20p} {0*vdd}
+ {(6-0.5)*tp-20p} {0*vdd} {(6-0.5)*tp+20p} {1*vdd}
+ {(7-0.5)*tp-20p} {1*vdd} {(7-0.5)*tp+20p} {0*vdd}
+ {(9-0.5)*tp-20p} {0*vdd} {(9-0.5)*tp+20p} {1*vdd}
+ {(14-0.5)*tp-20p} {1*vdd} {(14-0.5)*tp+20p} {0*vdd}
+ {(15-0.5)*tp-20p} {0*vdd} {(15-0.5)*tp+20p} {1*vdd}
+ {(16-0.5)*tp-20p} {1*vdd} {(16-0.5)*tp+20p} {0*vdd}
+ {(20-0.5)*tp-20p} {0*vdd} {(20-0.5)*tp+20p} {1*vdd}
+ {(23-0.5)*tp-20p} {1*vdd} {(23-0.5)*tp+20p} {0*vdd}
+ {(26-0.5)*tp-20p} {0*vdd} {(26-0.5)*tp+20p} {1*vdd}
+ {(27-0.5)*tp-20p} {1*vdd} {(27-0.5)*tp+20p} {0*vdd}
+ {(29-0.5)*tp-20p} {0*vdd} {(29-0.5)*tp+20p} {1*vdd}
+ {(30-0.5)*tp-20p} {1*vdd} {(30-0.5)*tp+20p} {0*vdd}
+ {(32-0.5)*tp-20p} {0*vdd} {(32-0.5)*tp+20p} {1*vdd}
+ {(34-0.5)*tp-20p} {1*vdd} {(34-0.5)*tp+20p} {0*vdd}
+ {(35-0.5)*tp-20p} {0*vdd} {(35-0.5)*tp+20p} {1*vdd}
+ {(37-0.5)*tp-20p} {1*vdd} {(37-0.5)*tp+20p} {0*vdd}
+ {(38-0.5)*tp-20p} {0*vdd} {(38-0.5)*tp+20p} {1*vdd}
+ {(39-0.5)*tp-20p} {1*vdd} {(39-0.5)*tp+20p} {0*vdd}
+ {(40-0.5)*tp-20p} {0*vdd} {(40-0.5)*tp+20p} {1*vdd}
+ {(42-0.5)*tp-20p} {1*vdd} {(42-0.5)*tp+20p} {0*vdd}
+ {(43-0.5)*tp-20p} {0*vdd} {(43-0.5)*tp+20p} {1*vdd}
+ {(47-0.5)*tp-20p} {1*vdd} {(47-0.5)*tp+20p} {0*vdd}
+ {(48-0.5)*tp-20p} {0*vdd} {(48-0.5)*tp+20p} {1*vdd}
+ {(50-0.5)*tp-20p} {1*vdd} {(50-0.5)*tp+20p} {0*vdd}
+ {(53-0.5)*tp-20p} {0*vdd} {(53-0.5)*tp+20p} {1*vdd}
+ {(55-0.5)*tp-20p} {1*vdd} {(55-0.5)*tp+20p} {0*vdd}
+ {(56-0.5)*tp-20p} {0*vdd} {(56-0.5)*tp+20p} {1*vdd}
+ {(57-0.5)*tp-20p} {1*vdd} {(57-0.5)*tp+20p} {0*vdd}
+ {(59-0.5)*tp-20p} {0*vdd} {(59-0.5)*tp+20p} {1*vdd}
+ {(60-0.5)*tp-20p} {1*vdd} {(60-0.5)*tp+20p} {0*vdd}
+ {(61-0.5)*tp-20p} {0*vdd} {(61-0.5)*tp+20p} {1*vdd}
+ {(64-0.5)*tp-20p} {1*vdd} {(64-0.5)*tp+20p} {0*vdd})
vrst RESET_B 0 pwl(0 0 {0.5*tp} 0 {0.5*tp+20p} {vdd})

.options method=gear reltol=1e-4
.tran 5p {66.5*tp}

.control
set noaskquit
run
meas tran vdd_level find v(VDD) at=10p
meas tran tpv find v(TP) at=10p
let vhi = 0.9 * vdd_level
let vlo = 0.1 * vdd_level

* Q after edge k is sampled at the next rising crossing, before the next capture reaches Q
compose expq values 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0
let errors = 0
let k = 1
while k < 65
  let ts = (k + 1.25) * tpv
  meas tran qs find v(Q) at=$&ts
  meas tran qns find v(Q_N) at=$&ts
  if expq[k] > 0.5
    if (qs < vhi) | (qns > vlo)
      let errors = errors + 1
    end
  else
    if (qs > vlo) | (qns < vhi)
      let errors = errors + 1
    end
  end
  let k = k + 1
end
echo "errors = $&errors"
.endc
.end
