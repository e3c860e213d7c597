* rasinel_cml2cmos_1 output levels, duty cycle and delay into 30 fF, NBIAS from rasinel_cmlbias

.param vswing=0.2 sine=1 freq=1.5e9
.param tp={1/freq} edge={0.1/freq} vcm={vdd-vswing/2}

xdut INP INN Y NBIAS VDD VSS rasinel_cml2cmos_1
xbias NBIAS VDD VSS rasinel_cmlbias
vdd VDD 0 {vdd}
vss VSS 0 0
cy Y 0 30f
vtp TP 0 {tp}

* INP crosses INN rising at whole periods and falling half-way between
vsinp SINP 0 sin({vcm} {vswing/2} {freq})
vsinn SINN 0 sin({vcm} {-vswing/2} {freq})
vsqp SQP 0 pulse({vcm-vswing/2} {vcm+vswing/2} {tp-edge/2} {edge} {edge} {tp/2-edge} {tp})
vsqn SQN 0 pulse({vcm+vswing/2} {vcm-vswing/2} {tp-edge/2} {edge} {edge} {tp/2-edge} {tp})
binp INP 0 v={sine*v(SINP)+(1-sine)*v(SQP)}
binn INN 0 v={sine*v(SINN)+(1-sine)*v(SQN)}

.options method=gear reltol=1e-4
.tran {tp/200} {13*tp}

.control
set noaskquit
run
meas tran supply find v(VDD) at=0
meas tran period find v(TP) at=0
let half = supply / 2

* extremes of Y in each of the last eight periods, after the first four settle
* the output stage's gate-drain capacitance kicks Y some 30 mV past either rail, so the low level prints below 0
let start = 4 * period
let lowest_high = 2 * supply
let highest_low = -supply
let k = 4
while k < 12
  let from = k * period
  let to = (k + 1) * period
  meas tran cycle_max max v(Y) from=$&from to=$&to
  meas tran cycle_min min v(Y) from=$&from to=$&to
  if cycle_max lt lowest_high
    let lowest_high = cycle_max
  end
  if cycle_min gt highest_low
    let highest_low = cycle_min
  end
  let k = k + 1
end

* eight rising and falling edges of Y at half supply
* a measure that finds no edge leaves its value at -1, so the run stops instead of printing
let high_time = 0
let rise_first = -1
let k = 1
while k < 10
  let rise = -1
  let fall = -1
  meas tran rise when v(Y)=$&half rise=$&k from=$&start
  if rise lt 0
    echo "error: Y does not rise through half supply nine times after the first four periods"
    quit 1
  end
  if k = 1
    let rise_first = rise
  else
    if rise lt fall_last
      echo "error: Y rises again before it falls"
      quit 1
    end
    let high_time = high_time + fall_last - rise_last
  end
  if k lt 9
    meas tran fall when v(Y)=$&half fall=$&k from=$&rise_first
    if fall lt 0
      echo "error: Y does not fall through half supply after its rise $&k"
      quit 1
    end
    let fall_last = fall
  end
  let rise_last = rise
  let k = k + 1
end

* Y toggles once per input period
let span = rise_last - rise_first
if abs(span - 8 * period) gt 0.02 * period
  echo "error: eight periods of Y take $&span s against eight input periods"
  quit 1
end
let duty_pct = 100 * high_time / span
let y_low_pct = 100 * highest_low / supply
let y_high_pct = 100 * lowest_high / supply

* the input crosses rising at whole periods, and the delay is read within one period
let delay_rise_ps = 1e12 * (rise_first - start)
let delay_fall = fall_last - (start + 7.5 * period)
while delay_fall ge period
  let delay_fall = delay_fall - period
end
while delay_fall lt 0
  let delay_fall = delay_fall + period
end
let delay_fall_ps = 1e12 * delay_fall

echo "y_low_pct = $&y_low_pct"
echo "y_high_pct = $&y_high_pct"
echo "duty_pct = $&duty_pct"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
.endc
.end
