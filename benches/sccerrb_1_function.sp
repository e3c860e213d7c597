* rasinel_sccerrb_1 function bench, square clock

.param tper=2n tedge=50p

xdut D CLK RESET_B Q Q_N VDD VSS rasinel_sccerrb_1
vdd VDD 0 {vdd}
vss VSS 0 0
cq Q 0 30f
cqn Q_N 0 30f

* rising edges k = 0..15 at 1n + 2n*k; D moves 0.6 ns before the edge it is meant for
vclk CLK 0 pulse(0 {vdd} {0.975n} {tedge} {tedge} {tper/2-tedge} {tper})
vd D 0 pwl(0 {vdd} 4.375n {vdd} 4.425n 0 8.375n 0 8.425n {vdd} 10.375n {vdd} 10.425n 0
+ 12.375n 0 12.425n {vdd} 20.375n {vdd} 20.425n 0 24.375n 0 24.425n {vdd}
+ 30.375n {vdd} 30.425n 0)

* reset at start, again with CLK low at 16.25 ns (held across edge 8), again with CLK high at 27.45 ns (after edge 13)
vrst RESET_B 0 pwl(0 0 0.3n 0 0.35n {vdd} 16.225n {vdd} 16.275n 0 18.375n 0 18.425n {vdd}
+ 27.425n {vdd} 27.475n 0 28.575n 0 28.625n {vdd})

* reference copy for a second measurement of the window and of S: D rises once, before edge 3, so the copy
* holds 0 for three edges, captures 1 at edge 3 and keeps it
xref DR CLK RR QR QNR VDD VSS rasinel_sccerrb_1
vdr DR 0 pwl(0 0 6.375n 0 6.425n {vdd})
vrr RR 0 pwl(0 0 0.3n 0 0.35n {vdd})
cqr QR 0 30f
cqnr QNR 0 30f

.options method=gear reltol=1e-4
.control
set noaskquit
tran 2p 33n 0 5p

meas tran vdd_level find v(VDD) at=1n
let vh = vdd_level / 2
let vhi = 0.9 * vdd_level
let vlo = 0.1 * vdd_level

* expected Q after each edge
compose expq values 1 1 0 0 1 0 1 1 0 1 0 0 1 0 1 0
let capture_errors = 0
let reset_errors = 0
let k = 0
while k < 16
  let ts = 1n + 2n * k + 1.1n
  meas tran qs find v(Q) at=$&ts
  meas tran qns find v(Q_N) at=$&ts
  let bad = 0
  if expq[k] > 0.5
    if qs < vhi
      let bad = 1
    end
    if qns > vlo
      let bad = 1
    end
  else
    if qs > vlo
      let bad = 1
    end
    if qns < vhi
      let bad = 1
    end
  end
  if bad > 0
    echo "note: wrong state after edge $&k"
  end
  if (k = 8) | (k = 13)
    let reset_errors = reset_errors + bad
  else
    let capture_errors = capture_errors + bad
  end
  let k = k + 1
end

* Q low and Q_N high 0.7 ns after each reset assertion
meas tran qr1 find v(Q) at=16.95n
meas tran qnr1 find v(Q_N) at=16.95n
meas tran qr2 find v(Q) at=28.3n
meas tran qnr2 find v(Q_N) at=28.3n
if qr1 > vlo
  let reset_errors = reset_errors + 1
  echo "note: Q not cleared by reset at 16.95 ns"
end
if qnr1 < vhi
  let reset_errors = reset_errors + 1
end
if qr2 > vlo
  let reset_errors = reset_errors + 1
end
if qnr2 < vhi
  let reset_errors = reset_errors + 1
end

* idle cycles, D equal to Q: edges 1, 7 and 13 hold 1, edges 3 and 11 hold 0
compose idle values 1 3 7 11 13
compose idleq values 1 0 1 0 1
let x_min_idle = vdd_level
let s_excursion = 0
let s_excursion_high = 0
let k = 0
while k < 5
  let t1 = 1n + 2n * idle[k] - 0.3n
  let t2 = 1n + 2n * idle[k] + 0.4n
  meas tran xmin min v(xdut.X) from=$&t1 to=$&t2
  meas tran smin min v(xdut.S) from=$&t1 to=$&t2
  meas tran smax max v(xdut.S) from=$&t1 to=$&t2
  if xmin < x_min_idle
    let x_min_idle = xmin
  end
  if idleq[k] > 0.5
    let sx = vdd_level - smin
    if sx > s_excursion_high
      let s_excursion_high = sx
    end
  else
    let sx = smax
  end
  if sx > s_excursion
    let s_excursion = sx
  end
  let k = k + 1
end

* charge sharing onto X when D rises with Q low and CLK low (before edges 4 and 6)
meas tran xd1 min v(xdut.X) from=8.3n to=8.95n
meas tran xd2 min v(xdut.X) from=12.3n to=12.95n
let x_min_d_rise = xd1
if xd2 < xd1
  let x_min_d_rise = xd2
end

* X must still switch on a capture of 1
meas tran x_min_set min v(xdut.X) from=0.5n to=2.5n

* CLK-Q at 30 fF: edge 0 captures 1, edge 2 captures 0
meas tran clk_q_rise trig v(CLK) val=$&vh rise=1 td=0.5n targ v(Q) val=$&vh rise=1 td=0.5n
meas tran clk_qn_fall trig v(CLK) val=$&vh rise=1 td=0.5n targ v(Q_N) val=$&vh fall=1 td=0.5n
meas tran clk_q_fall trig v(CLK) val=$&vh rise=1 td=4.5n targ v(Q) val=$&vh fall=1 td=4.5n
meas tran clk_qn_rise trig v(CLK) val=$&vh rise=1 td=4.5n targ v(Q_N) val=$&vh rise=1 td=4.5n
meas tran reset_q_fall trig v(RESET_B) val=$&vh fall=1 td=16n targ v(Q) val=$&vh fall=1 td=16n
meas tran reset_qn_rise trig v(RESET_B) val=$&vh fall=1 td=16n targ v(Q_N) val=$&vh rise=1 td=16n

* evaluation window: CLK and CLKBD both above VDD/2, at edge 0
meas tran window_open when v(CLK)=$&vh rise=1 td=0.5n
meas tran window_close when v(xdut.CLKBD)=$&vh fall=1 td=0.5n

* the reference copy: the window as the sum of the three clock inverter delays at edge 5, and S at
* edge 4, its first idle edge after a capture of 1, as edges 1, 7 and 13 are for the cell under test
meas tran stage_one trig v(CLK) val=$&vh rise=1 td=10.5n targ v(xref.CLKB1) val=$&vh fall=1 td=10.5n
meas tran stage_two trig v(xref.CLKB1) val=$&vh fall=1 td=10.5n targ v(xref.CLKB2) val=$&vh rise=1 td=10.5n
meas tran stage_three trig v(xref.CLKB2) val=$&vh rise=1 td=10.5n targ v(xref.CLKBD) val=$&vh fall=1 td=10.5n
meas tran s_reference_min min v(xref.S) from=8.7n to=9.4n

let window_ps = (window_close - window_open) * 1e12
let window_reference_ps = (stage_one + stage_two + stage_three) * 1e12
let window_ratio = window_ps / window_reference_ps
let s_reference = vdd_level - s_reference_min
let s_excursion_ratio = s_excursion_high / s_reference

let x_idle_drop_pct = 100 * (vdd_level - x_min_idle) / vdd_level
let s_excursion_pct = 100 * s_excursion / vdd_level
let x_d_rise_drop_pct = 100 * (vdd_level - x_min_d_rise) / vdd_level
let x_set_pct = 100 * x_min_set / vdd_level
let clk_q_rise_ps = clk_q_rise * 1e12
let clk_q_fall_ps = clk_q_fall * 1e12
let clk_qn_rise_ps = clk_qn_rise * 1e12
let clk_qn_fall_ps = clk_qn_fall * 1e12
let reset_q_fall_ps = reset_q_fall * 1e12
let reset_qn_rise_ps = reset_qn_rise * 1e12
echo "capture_errors = $&capture_errors"
echo "reset_errors = $&reset_errors"
echo "x_idle_drop_pct = $&x_idle_drop_pct"
echo "s_excursion_pct = $&s_excursion_pct"
echo "x_d_rise_drop_pct = $&x_d_rise_drop_pct"
echo "x_set_pct = $&x_set_pct"
echo "clk_q_rise_ps = $&clk_q_rise_ps"
echo "clk_q_fall_ps = $&clk_q_fall_ps"
echo "clk_qn_rise_ps = $&clk_qn_rise_ps"
echo "clk_qn_fall_ps = $&clk_qn_fall_ps"
echo "reset_q_fall_ps = $&reset_q_fall_ps"
echo "reset_qn_rise_ps = $&reset_qn_rise_ps"
echo "window_ps = $&window_ps"
echo "window_reference_ps = $&window_reference_ps"
echo "window_ratio = $&window_ratio"
echo "s_excursion_ratio = $&s_excursion_ratio"
.endc
.end
