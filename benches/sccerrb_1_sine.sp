* rasinel_sccerrb_1 function bench, 0 to VDD sinusoidal clock
* setup.inc in the run folder holds the corner (.lib, .temp, .param vdd), .param fclk, .param dshift and the cell include
* D for edge k moves at (k - dshift) periods: dshift 0 is the clock trough, 0.5 the crest before it

.include setup.inc

.param tp={1/fclk}

xdut D CLK RESET_B Q Q_N VDD VSS rasinel_sccerrb_1
vdd VDD 0 {vdd}
vss VSS 0 0
cq Q 0 30f
cqn Q_N 0 30f
vtp TP 0 {tp}

* CLK crosses VDD/2 rising at (k + 0.25) periods for edge k
vclk CLK 0 sin({vdd/2} {vdd/2} {fclk} 0 0 -90)
vd D 0 pwl(0 0 {(1-dshift)*tp-20p} 0 {(1-dshift)*tp+20p} {vdd}
+ {(4-dshift)*tp-20p} {vdd} {(4-dshift)*tp+20p} 0 {(7-dshift)*tp-20p} 0 {(7-dshift)*tp+20p} {vdd}
+ {(9-dshift)*tp-20p} {vdd} {(9-dshift)*tp+20p} 0 {(10-dshift)*tp-20p} 0 {(10-dshift)*tp+20p} {vdd}
+ {(13-dshift)*tp-20p} {vdd} {(13-dshift)*tp+20p} 0
+ {(14-dshift)*tp-20p} 0 {(14-dshift)*tp+20p} {vdd}
+ {(15-dshift)*tp-20p} {vdd} {(15-dshift)*tp+20p} 0
+ {(16-dshift)*tp-20p} 0 {(16-dshift)*tp+20p} {vdd}
+ {(17-dshift)*tp-20p} {vdd} {(17-dshift)*tp+20p} 0
+ {(21-dshift)*tp-20p} 0 {(21-dshift)*tp+20p} {vdd}
+ {(22-dshift)*tp-20p} {vdd} {(22-dshift)*tp+20p} 0
+ {(24-dshift)*tp-20p} 0 {(24-dshift)*tp+20p} {vdd}
+ {(25-dshift)*tp-20p} {vdd} {(25-dshift)*tp+20p} 0
+ {(26-dshift)*tp-20p} 0 {(26-dshift)*tp+20p} {vdd}
+ {(28-dshift)*tp-20p} {vdd} {(28-dshift)*tp+20p} 0
+ {(30-dshift)*tp-20p} 0 {(30-dshift)*tp+20p} {vdd})
vrst RESET_B 0 pwl(0 0 {0.05*tp} 0 {0.05*tp+20p} {vdd})

.options method=gear reltol=1e-4
.tran 2p {32.5*tp} 0 5p

.control
set noaskquit
run
if length(time) < 10
  echo "bench_error: transient did not run"
  quit 1
end

meas tran vdd_level find v(VDD) at=10p
meas tran tpv find v(TP) at=10p
let vhi = 0.9 * vdd_level
let vlo = 0.1 * vdd_level

* Q after edge k is sampled at (k + 1.25) periods, the next VDD/2 crossing, before the next capture can reach Q
compose expq values 0 1 1 1 0 0 0 1 1 0 1 1 1 0 1 0 1 0 0 0 0 1 0 0 1 0 1 1 0 0 1 1
let sine_capture_errors = 0
let k = 0
while k < 31
  let ts = (k + 1.25) * tpv
  meas tran qs find v(Q) at=$&ts
  meas tran qns find v(Q_N) at=$&ts
  let bad = 0
  if expq[k] > 0.5
    if (qs < vhi) | (qns > vlo)
      let bad = 1
    end
  else
    if (qs > vlo) | (qns < vhi)
      let bad = 1
    end
  end
  if bad > 0
    echo "note: wrong state after edge $&k"
  end
  let sine_capture_errors = sine_capture_errors + bad
  let k = k + 1
end

* X over the rising half of cycles whose D equals Q
compose idle values 2 3 5 6 8 11 12 18 19 20 23 27 29 31
let sine_x_min_idle = vdd_level
let k = 0
while k < length(idle)
  let t1 = (idle[k] + 0.05) * tpv
  let t2 = (idle[k] + 0.5) * tpv
  meas tran xmin min v(xdut.X) from=$&t1 to=$&t2
  if xmin < sine_x_min_idle
    let sine_x_min_idle = xmin
  end
  let k = k + 1
end

* CLK-Q from the VDD/2 crossing, edge 1 captures 1 and edge 4 captures 0
let vh = vdd_level / 2
let t1 = 0.9 * tpv
let t4 = 3.9 * tpv
meas tran sq_rise trig v(CLK) val=$&vh rise=1 td=$&t1 targ v(Q) val=$&vh rise=1 td=$&t1
meas tran sq_fall trig v(CLK) val=$&vh rise=1 td=$&t4 targ v(Q) val=$&vh fall=1 td=$&t4
let sine_clk_q_rise_ps = sq_rise * 1e12
let sine_clk_q_fall_ps = sq_fall * 1e12

echo "results begin"
echo "sine_capture_errors = $&sine_capture_errors"
echo "sine_x_min_idle = $&sine_x_min_idle"
echo "sine_clk_q_rise_ps = $&sine_clk_q_rise_ps"
echo "sine_clk_q_fall_ps = $&sine_clk_q_fall_ps"
echo "results end"
quit 0
.endc
.end
