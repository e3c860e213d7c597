* rasinel_cmlbias replica loop gain and phase margin

.param cload=0 ramp=1e-8

* the cell, and a copy whose replica node REP is held for AC by 1 F
* the ratio of their NBIAS impedances is one plus the loop gain
xdut NBIAS VDD VSS rasinel_cmlbias
cnbias NBIAS 0 {cload}
idrive 0 NBIAS dc 0 ac 1
xopen NBIAS_OPEN VDD VSS rasinel_cmlbias
cnbias_open NBIAS_OPEN 0 {cload}
idrive_open 0 NBIAS_OPEN dc 0 ac 1
chold xopen.REP 0 1

vdd VDD 0 {vdd}
vss VSS 0 0

.control
set noaskquit
ac dec 40 100 100g

let loop = v(NBIAS_OPEN) / v(NBIAS) - 1
let magnitude = mag(loop)
let phase = 180 / pi * cph(loop)
let frequency = real(frequency)
let points = length(frequency)

let dc_gain_db = 20 * log10(magnitude[0])
let dc_phase = phase[0]
if abs(dc_phase) gt 90
  echo "error: the loop gain has the wrong sign at 100 Hz, phase $&dc_phase degrees"
end

* every unity crossing, the lowest margin
let crossings = 0
let phase_margin_deg = 360
let crossover_hz = 0
let k = 1
while k < points
  let above = magnitude[k - 1] ge 1
  let below = magnitude[k] lt 1
  if above = below
    let share = log10(magnitude[k - 1]) / (log10(magnitude[k - 1]) - log10(magnitude[k]))
    let crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    let margin = 180 + crossing
    let crossings = crossings + 1
    if margin lt phase_margin_deg
      let phase_margin_deg = margin
      let crossover_hz = 10 ^ (log10(frequency[k - 1]) + share * (log10(frequency[k]) - log10(frequency[k - 1])))
    end
  end
  let k = k + 1
end
if crossings = 0
  echo "error: the loop gain never crosses unity between 100 Hz and 100 GHz"
end

echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_hz = $&crossover_hz"
echo "dc_gain_db = $&dc_gain_db"
echo "crossings = $&crossings"
.endc
.end
