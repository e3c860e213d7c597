#!/bin/bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/tests/checks.sh"
cd "$root"

# the rate bench on a stand-in for rasinel_cml2cmos_1: STANDIN [--at NAME=VALUE]
run() { simulate tests/cases/cml2cmos_standin.toml cml2cmos_1_rate "$1" --samples 0 "${@:2}"; }

# within an absolute distance of a hand value: MEASURED HAND DISTANCE
within() { python3 -c "import sys; m, h, d = map(float, sys.argv[1:]); sys.exit(abs(m - h) > d)" "$1" "$2" "$3"; }

# a comparator offset of 0.2 V sin(pi / 10) against a 0.2 V sine keeps Y high from a twentieth of the period
# after the rising crossing to a twentieth before the falling one, so 40 % by hand; swapped edges give 60 %
run offset --at freq=1.5e9 --at sine=1 --at vswing=0.2
duty=$(figure duty_pct)
check "the offset comparator is measured" '[ $status -eq 0 ] && [ -n "$duty" ]'
check "its duty with a 0.2 V sine is 40 % within 0.3 points" 'within "$duty" 40 0.3'
check "its low level is 4 % of VDD within 0.1 points" 'within "$(figure y_low_pct)" 4 0.1'
check "its high level is 93 % of VDD within 0.1 points" 'within "$(figure y_high_pct)" 93 0.1'
check "its rising delay is a twentieth of 667 ps within 2 ps" 'within "$(figure delay_rise_ps)" 33.33 2'

# a 0.4 V square has edges of a tenth of the period, so 61.80 mV moves each crossing by 0.0773 of an edge
# and Y is high for 48.45 % by hand; swapped edges give 51.55 %
run offset --at freq=1.5e9 --at sine=0 --at vswing=0.4
duty=$(figure duty_pct)
check "the offset comparator is measured with a square" '[ $status -eq 0 ] && [ -n "$duty" ]'
check "its duty with a 0.4 V square is 48.45 % within 0.3 points" 'within "$duty" 48.45 0.3'

# the same sine at 100 MHz, where a twentieth of the period is 500 ps
run offset --at freq=1e8 --at sine=1 --at vswing=0.2
check "the duty with a 100 MHz sine is 40 % within 0.3 points" \
    '[ $status -eq 0 ] && within "$(figure duty_pct)" 40 0.3'
check "its rising delay is 500 ps within 5 ps" 'within "$(figure delay_rise_ps)" 500 5'

# outputs that have no duty to measure
run stuck --at freq=1.5e9 --at sine=1 --at vswing=0.2
check "an output that never switches fails and prints no duty" \
    '[ $status -ne 0 ] && grep -q "does not rise" "$work/out" && [ -z "$(figure duty_pct)" ]'
run double --at freq=1.5e9 --at sine=1 --at vswing=0.2
check "an output that toggles twice in each period fails and prints no duty" \
    '[ $status -ne 0 ] && grep -q "eight periods of Y" "$work/out" && [ -z "$(figure duty_pct)" ]'

finish
