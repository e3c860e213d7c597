#!/bin/bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
tool=$root/build/tool/rasinel
cases=$root/tests/cases
source "$root/tests/checks.sh"

run() {
    "$tool" char "$@" > "$work/out" 2>&1
    status=$?
    sed 's/^/    /' "$work/out"
}

# an entry of a Liberty table: FILE GROUP ROW COLUMN, counted from 1
entry() {
    python3 - "$@" <<'EOF'
import re, sys
path, group, row, column = sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4])
found = re.search(group + r" \([^)]*\) \{\s*values \((.*?)\);", open(path).read(), re.S)
rows = re.findall(r'"([^"]*)"', found[1])
print(rows[row - 1].split(",")[column - 1].strip())
EOF
}

# within a share of a hand value: MEASURED HAND SHARE
near() { python3 -c "import sys; m, h, s = map(float, sys.argv[1:]); sys.exit(abs(m - h) > s * abs(h))" "$1" "$2" "$3"; }

# the switch cell: 10 kohm up and 5 kohm down into 10 fF and 30 fF, 50 fF charged from VDD on each rise
run "$cases/char_switch.char" --netlists "$cases/char_switch" --out "$work/switch" --work "$work/switch-runs" --jobs 2
lib=$work/switch/switch_typ_1p20V_25C.lib
check "the switch cell is characterised" '[ $status -eq 0 ] && [ -s "$lib" ]'
if [ -s "$lib" ]; then
    rise=$(entry "$lib" cell_rise 1 1)
    fall=$(entry "$lib" cell_fall 1 1)
    heavy=$(entry "$lib" cell_rise 1 2)
    echo "    rise $rise ns, fall $fall ns, rise into 30 fF $heavy ns"
    check "rise delay is 0.69 R C of 10 kohm and 10 fF within 2 %" 'near "$rise" 0.0693 0.02'
    check "fall delay is 0.69 R C of 5 kohm and 10 fF within 2 %" 'near "$fall" 0.03466 0.02'
    check "rise delay into 30 fF is 0.69 R C within 2 %" 'near "$heavy" 0.2079 0.02'
    energy_rise=$(entry "$lib" rise_power 1 1)
    energy_fall=$(entry "$lib" fall_power 1 1)
    echo "    internal energy rise $energy_rise pJ, fall $energy_fall pJ"
    check "internal energy of a rise is C V^2 of 50 fF at 1.2 V within 3 %" 'near "$energy_rise" 0.072 0.03'
    check "internal energy of a fall is under 2 % of that" 'python3 -c "import sys; sys.exit(abs($energy_fall) > 0.00144)"'
fi

# the transient cap of a flip-flop
run "$cases/char_plan_300.char" --plan
check "a plan of 300 transients passes" '[ $status -eq 0 ] && grep -q ": 300 transients (cap 300)" "$work/out"'
run "$cases/char_plan_301.char" --plan
check "a plan of 301 transients fails" '[ $status -ne 0 ] && grep -q ": 301 transients (cap 300)" "$work/out"'

# netlists that stop the characteriser
run "$root/char/rasinel.char" --netlists "$work/absent" --out "$work/none" --work "$work/none-runs"
check "a missing netlist fails and names it" '[ $status -ne 0 ] && grep -q "cannot read the netlist .*absent/rasinel_sccerrb_1.spice" "$work/out" && [ ! -e "$work/none" ]'
run "$root/char/rasinel.char" --netlists "$cases/char_garbled" --out "$work/none" --work "$work/none-runs"
check "a netlist cut short fails and names it" '[ $status -ne 0 ] && grep -q "char_garbled/rasinel_sccerrb_1.spice: .subckt rasinel_sccerrb_1 has no .ends" "$work/out"'
run "$root/char/rasinel.char" --netlists "$cases/char_bad_line" --out "$work/none" --work "$work/none-runs"
check "a netlist line that names no device fails and names the file" '[ $status -ne 0 ] && grep -q "char_bad_line/rasinel_sccerrb_1.spice: cannot read the line" "$work/out"'

# committed Liberty folders that stop the characteriser before any run
mkdir -p "$work/empty" "$work/same"
run "$root/char/rasinel.char" --netlists "$root/build/extracted" --out "$work/none" --work "$work/none-runs" --starts "$work/empty"
check "a folder without the committed Liberty fails and names the file" '[ $status -ne 0 ] && grep -q "cannot read the Liberty .*empty/rasinel_typ_1p20V_25C.lib" "$work/out"'
cp "$root"/lib/*.lib "$work/same/"
run "$root/char/rasinel.char" --netlists "$root/build/extracted" --out "$work/same" --work "$work/none-runs" --starts "$work/same"
check "a run that would write over the Liberty it starts from fails" '[ $status -ne 0 ] && grep -q "name the same folder" "$work/out" &&
    cmp -s "$root/lib/rasinel_typ_1p20V_25C.lib" "$work/same/rasinel_typ_1p20V_25C.lib"'

# the setup and hold search at the first table point against a 1 ps sweep, on the extracted SCCER at typ
if [ -s "$root/build/extracted/rasinel_sccerrb_1.spice" ]; then
    run "$cases/char_sweep.char" --netlists "$root/build/extracted" --out "$work/sweep" --work "$work/sweep-runs" --sweep
    check "the searched setup and hold equal the least passing gaps of a 1 ps sweep" '[ $status -eq 0 ] &&
        [ "$(grep -c "^sweep .*: search" "$work/out")" -eq 4 ]'

    # the same point from the committed results of a run from those results, and again with two of them moved
    # off by 20 ps in either sense
    run "$cases/char_sweep.char" --netlists "$root/build/extracted" --out "$work/settled" --work "$work/settled-runs" --starts "$work/sweep"
    check "a run from committed results finishes" '[ $status -eq 0 ] && grep -q "searches from the committed Liberty" "$work/out"'
    mkdir -p "$work/moved"
    python3 - "$work/settled/sweep_typ_1p20V_25C.lib" "$work/moved/sweep_typ_1p20V_25C.lib" <<'PY'
import re, sys
text = open(sys.argv[1]).read()
for kind, table, shift in (("setup_rising", "rise_constraint", 0.020), ("hold_rising", "fall_constraint", -0.020)):
    at = text.index(table, text.index("timing_type : " + kind))
    found = re.compile(r'"([-\d.e+]+)"').search(text, at)
    text = text[:found.start()] + '"%.6g"' % (float(found[1]) + shift) + text[found.end():]
open(sys.argv[2], "w").write(text)
PY
    run "$cases/char_sweep.char" --netlists "$root/build/extracted" --out "$work/again" --work "$work/again-runs" --starts "$work/moved"
    check "committed results are kept, and starts 20 ps off return to them" '[ $status -eq 0 ] &&
        grep -q "9 searches from the committed Liberty, 2 of them moved" "$work/out" &&
        python3 "$root/tests/constraint_tables.py" "$work/settled/sweep_typ_1p20V_25C.lib" "$work/again/sweep_typ_1p20V_25C.lib"'
else
    check "the extracted SCCER netlist is there for the sweep" false
fi

# the cycle deck's energy at data activity 0 against a hand sum from the typical Liberty: the idle CLK rise and
# fall at the sharpest slew, and C V^2 of the CLK pin for its driver
sheet=$root/build/char/typ_1p20V_25C/rasinel_sccerrb_1.datasheet
typical=$root/lib/rasinel_typ_1p20V_25C.lib
if [ -s "$sheet" ] && [ -s "$typical" ]; then
    hand=$(python3 - "$typical" <<'EOF'
import re, sys
text = open(sys.argv[1]).read()
clock = text[text.index("pin (CLK)"):text.index("pin (D)")]
capacitance = float(re.search(r"\bcapacitance : ([\d.e+-]+);", clock)[1])
energy = clock[clock.index("internal_power"):]
first = [float(re.search(edge + r'_power \(\w+\) \{\s*values \( \\\s*"([^",]*)', energy)[1]) for edge in ("rise", "fall")]
print(sum(first) * 1e3 + capacitance * 1e3 * 1.2 ** 2)
EOF
)
    measured=$(awk '$1 == "cycle_energy_0_fj" { print $2 }' "$sheet")
    echo "    energy per cycle at activity 0: $measured fJ, hand sum $hand fJ"
    check "energy per cycle at activity 0 is the hand sum within 10 %" 'near "$measured" "$hand" 0.10'
else
    check "the typical Liberty and datasheet are there for the energy sum" false
fi

finish
