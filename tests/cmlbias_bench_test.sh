#!/bin/bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/tests/checks.sh"
cd "$root"

# one bench on a stand-in for rasinel_cmlbias: STANDIN BENCH [--at NAME=VALUE]
run() { simulate tests/cases/cmlbias_standin.toml "$2" "$1" "${@:3}"; }

# within a share of a hand value: MEASURED HAND SHARE
near() { python3 -c "import sys; m, h, s = map(float, sys.argv[1:]); sys.exit(abs(m - h) > s * abs(h))" "$1" "$2" "$3"; }

# within an absolute distance of a hand value: MEASURED HAND DISTANCE
within() { python3 -c "import sys; m, h, d = map(float, sys.argv[1:]); sys.exit(abs(m - h) > d)" "$1" "$2" "$3"; }

# two-pole loop: gain 100, poles at 1 MHz and 100 MHz, so 52.56 degrees at 78.61 MHz by hand; either pole
# halved or doubled gives 39.59 or 66.16 degrees, so 1 degree tells them apart
run two_pole cmlbias_loop
margin=$(figure phase_margin_deg)
crossover=$(figure crossover_hz)
check "the two-pole loop is measured" '[ $status -eq 0 ] && [ -n "$margin" ] && [ -n "$crossover" ]'
check "its phase margin is 52.56 degrees within 1 degree" 'within "$margin" 52.56 1'
check "its crossover is 78.61 MHz within 2 %" 'near "$crossover" 78.61e6 0.02'

# 1.59 pF on NBIAS doubles the first pole's capacitance, so 66.16 degrees at 45.51 MHz by hand
run two_pole cmlbias_loop --at cload=1.591549e-12
margin=$(figure phase_margin_deg)
crossover=$(figure crossover_hz)
check "the loaded two-pole loop is measured" '[ $status -eq 0 ] && [ -n "$margin" ]'
check "with cload on NBIAS its margin is 66.16 degrees within 1 degree" 'within "$margin" 66.16 1'
check "with cload on NBIAS its crossover is 45.51 MHz within 2 %" 'near "$crossover" 45.51e6 0.02'

# several unity crossings: the lowest margin is printed whether it comes last or first
run late_worst cmlbias_loop
check "of margins 89.3, 66.7 and -53.6 degrees the last is printed" \
    '[ $status -eq 0 ] && [ "$(figure crossings)" = 3 ] && within "$(figure phase_margin_deg)" -53.6 1'
run early_worst cmlbias_loop
check "of margins 17.6, 159.9 and 110.1 degrees the first is printed" \
    '[ $status -eq 0 ] && [ "$(figure crossings)" = 3 ] && within "$(figure phase_margin_deg)" 17.6 1'

# loops that have no margin to measure
run weak_loop cmlbias_loop
check "a loop gain of 0.5 fails and prints no margin" \
    '[ $status -ne 0 ] && grep -q "never crosses unity" "$work/out" && [ -z "$(figure phase_margin_deg)" ]'
run positive_loop cmlbias_loop
check "positive feedback fails and prints no margin" \
    '[ $status -ne 0 ] && grep -q "wrong sign" "$work/out" && [ -z "$(figure phase_margin_deg)" ]'

# one unit over two units puts the tap 33.33 % below VDD, and the stand-in holds the load's end 12 mV above
# it, so the swing is 32.33 % by hand; a deck that read the tap would print 33.33 %
run ideal_loop cmlbias_replica
swing=$(figure swing_pct)
check "the replica swing of the ideal loop is measured" '[ $status -eq 0 ] && [ -n "$swing" ]'
check "the swing is 32.33 % within 0.01 points" 'within "$swing" 32.333 0.01'

# a 10 ns ramp into a 50 ns time constant leaves 5 (1 - exp(-0.2)) exp(-4) = 1.660 % 200 ns after the ramp;
# 25 ns or 100 ns would leave 0.028 % or 12.9 %
run first_order cmlbias_startup
error=$(figure settle_error_pct)
check "the first-order start-up is measured" '[ $status -eq 0 ] && [ -n "$error" ]'
check "its error 200 ns after the ramp is 1.660 % within 2 %" 'near "$error" 1.660 0.02'

# inputs that stop the benches
run truncated cmlbias_loop
check "a stand-in cut short fails" '[ $status -ne 0 ] && grep -q "has no .ends" "$work/out" && [ -z "$(figure phase_margin_deg)" ]'
run absent cmlbias_replica
check "a missing stand-in fails" '[ $status -ne 0 ] && grep -q "no file" "$work/out" && [ -z "$(figure swing_pct)" ]'

finish
