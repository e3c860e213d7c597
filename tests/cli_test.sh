#!/bin/bash
# command-line behaviour of rasinel: reruns, failures and what they leave behind
set -u
tool=$1
cases=$2
cells=$3
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0
checks=0

check() {
    checks=$((checks + 1))
    if eval "$2"; then echo "pass: $1"; else echo "FAIL: $1"; failures=$((failures + 1)); fi
}

# two runs on one stick
for stick in "$cases/columns_17_straps.stick" "$cells/rasinel_sccerrb_1/rasinel_sccerrb_1.stick"; do
    name=$(basename "$stick" .stick)
    "$tool" layout "$stick" --gds "$work/a.gds" --lef "$work/a.lef" --report "$work/a.txt" > /dev/null
    "$tool" layout "$stick" --gds "$work/b.gds" --lef "$work/b.lef" --report "$work/b.txt" > /dev/null
    check "reruns of $name give the same GDS" '[ -s "$work/a.gds" ] && cmp -s "$work/a.gds" "$work/b.gds"'
    check "reruns of $name give the same LEF" '[ -s "$work/a.lef" ] && cmp -s "$work/a.lef" "$work/b.lef"'
    check "reruns of $name give the same route report" '[ -s "$work/a.txt" ] && cmp -s "$work/a.txt" "$work/b.txt"'
    check "the route report of $name has no line twice" '[ -z "$(sort "$work/a.txt" | uniq -d)" ]'
done

# rip-up limit reached: a message naming the net and no layout, not even an old one
echo stale > "$work/c.gds"
"$tool" layout "$cases/congested.stick" --gds "$work/c.gds" --lef "$work/c.lef" --ripups 5 2> "$work/c.err"
status=$?
check "an unroutable stick exits non-zero" '[ $status -ne 0 ]'
check "the message names the cell and the net" 'grep -q "rasinel_case_congested: net N[0-9]* is unrouted after 5 rip-ups" "$work/c.err"'
check "no GDS is left behind" '[ ! -e "$work/c.gds" ] && [ ! -e "$work/c.lef" ]'

# two pins whose access regions do not fit in four sites
"$tool" layout "$cases/inverter_pair.stick" --gds "$work/n.gds" --lef "$work/n.lef" 2> "$work/n.err"
status=$?
check "a cell too narrow for its pins exits non-zero" '[ $status -ne 0 ] && grep -q "rasinel_test_buf: net " "$work/n.err"'
check "a cell too narrow for its pins leaves no layout" '[ ! -e "$work/n.gds" ] && [ ! -e "$work/n.lef" ]'

# garbled sticks
for name in unknown_net missing_width off_grid truncated unknown_keyword unknown_device; do
    "$tool" layout "$cases/$name.stick" --gds "$work/g.gds" 2> "$work/g.err"
    status=$?
    check "$name fails with its file and line" '[ $status -ne 0 ] && grep -q "$name.stick:[0-9][0-9]*: " "$work/g.err" && [ ! -e "$work/g.gds" ]'
done

# missing kit
PDK_ROOT= "$tool" layout "$cases/inverter_pair.stick" --gds "$work/k.gds" 2> "$work/k.err"
status=$?
check "no kit, no layout" '[ $status -ne 0 ] && [ ! -e "$work/k.gds" ]'
PDK_ROOT=$work/nokit "$tool" layout "$cases/inverter_pair.stick" --gds "$work/k.gds" 2> "$work/k.err"
status=$?
check "a made-up kit path fails" '[ $status -ne 0 ] && grep -q "cannot read" "$work/k.err"'

echo "$((checks - failures)) passed, $failures failed"
[ $failures -eq 0 ]
