#!/bin/bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/tests/checks.sh"
cd "$root"

# the first-capture bench on a stand-in for rasinel_sccerrb_1: STANDIN
run() { simulate tests/cases/first_capture_standin.toml sccerrb_1_first_capture "$1" --samples 0; }

# counted by hand: a capture of 1 and one of 0 at each of the two loads, and the stored 1 counts with its capture of 0
run ideal
check "a flip-flop that captures 0.1 ns after the edge makes no error" '[ $status -eq 0 ] && [ "$(figure errors)" = 0 ]'
run keeps
check "one that keeps its cleared state misses all four captures" '[ $status -eq 0 ] && [ "$(figure errors)" = 4 ]'

# the outputs are sampled 1.4 ns after the edge
run late
check "outputs 1.5 ns after the edge miss all four captures" '[ $status -eq 0 ] && [ "$(figure errors)" = 4 ]'
run in_time
check "outputs 1.3 ns after the edge make no error" '[ $status -eq 0 ] && [ "$(figure errors)" = 0 ]'

# a high output must reach 90 % of VDD and a low one stay under 10 %
run high_89
check "outputs high at 89 % of VDD miss all four captures" '[ $status -eq 0 ] && [ "$(figure errors)" = 4 ]'
run high_91
check "outputs high at 91 % of VDD make no error" '[ $status -eq 0 ] && [ "$(figure errors)" = 0 ]'
run low_11
check "outputs low at 11 % of VDD miss both captures of 0 and the capture of 1 that checks Q_N" \
    '[ $status -eq 0 ] && [ "$(figure errors)" = 3 ]'
run low_09
check "outputs low at 9 % of VDD make no error" '[ $status -eq 0 ] && [ "$(figure errors)" = 0 ]'

# a cell whose ports do not match the bench's instances
run ports
check "a stand-in without Q_N fails and prints no count" \
    '[ $status -ne 0 ] && grep -q "Too many parameters for subcircuit" "$work/out" && [ -z "$(figure errors)" ]'

finish
