* rasinel_cmlbias start-up from a supply ramp

.param cload=0 ramp=1e-8
.csparam ramp={ramp}

xdut NBIAS VDD VSS rasinel_cmlbias
cnbias NBIAS 0 {cload}
vdd VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vss VSS 0 0

.control
set noaskquit

* final value from the operating point at full supply
op
let final = v(NBIAS)
set settled = $&final

* the ramp from 0 V, 300 ns past its end
let stop = ramp + 300n
let limit = ramp / 200
if limit gt 1n
  let limit = 1n
end
tran 10p $&stop 0 $&limit

let target = ramp + 200n
meas tran nbias_at find v(NBIAS) at=$&target
let settle_error_pct = 100 * abs(nbias_at - $settled) / $settled

* from the start of the ramp to the last time NBIAS was more than 1 % from its final value
let error = abs(v(NBIAS) - $settled) / $settled
let points = length(time)
let k = points - 1
while k ge 0
  if error[k] gt 0.01
    break
  end
  let k = k - 1
end
let settle_ns = 1e9 * time[k]

echo "settle_error_pct = $&settle_error_pct"
echo "settle_ns = $&settle_ns"
echo "nbias_final_v = $settled"
.endc
.end
