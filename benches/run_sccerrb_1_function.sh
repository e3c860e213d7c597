#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cell=$root/cells/rasinel_sccerrb_1/rasinel_sccerrb_1.spice
square_deck=$root/benches/sccerrb_1_function.sp
sine_deck=$root/benches/sccerrb_1_sine.sp
out=$root/build/bench/sccerrb_1_function
sine=0

# options: --sine adds the sinusoidal clock runs, --netlist FILE simulates another netlist of the cell
while [ $# -gt 0 ]; do
    case $1 in
        --sine) sine=1; shift ;;
        --netlist) cell=$(cd "$(dirname "$2")" && pwd)/$(basename "$2"); out=$root/build/bench/sccerrb_1_function_$(basename "$2" .spice); shift 2 ;;
        *) echo "usage: $0 [--sine] [--netlist FILE]"; exit 2 ;;
    esac
done
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1
status=0

fail() {
    echo "FAIL: $*"
    status=1
}

# tools and kit
if ! command -v ngspice >/dev/null 2>&1; then
    echo "FAIL: ngspice not found"
    exit 1
fi
if [ -z "${PDK_ROOT:-}" ]; then
    echo "FAIL: PDK_ROOT is not set"
    exit 1
fi
spiceinit=$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit
models=$PDK_ROOT/$PDK/libs.tech/ngspice/models/cornerMOSlv.lib
for file in "$spiceinit" "$models" "$cell" "$square_deck" "$sine_deck"; do
    if [ ! -f "$file" ]; then
        echo "FAIL: missing $file"
        exit 1
    fi
done

# run one deck in its own folder; extra .param lines in $3
run_deck() {
    local dir=$1 deck=$2 params=$3 lib=$4 temp=$5 vdd=$6
    rm -rf "$dir"
    mkdir -p "$dir"
    cp "$spiceinit" "$dir/.spiceinit"
    echo "set num_threads=1" >>"$dir/.spiceinit"
    {
        echo ".lib cornerMOSlv.lib $lib"
        echo ".temp $temp"
        echo ".param vdd=$vdd"
        [ -n "$params" ] && echo "$params"
        echo ".include $cell"
    } >"$dir/setup.inc"
    (cd "$dir" && ngspice -b "$deck" >ngspice.log 2>&1)
    local rc=$?
    if [ $rc -ne 0 ]; then
        fail "$dir: ngspice exit code $rc"
        return 1
    fi
    if grep -qE '(^|[^_a-z])[Ee]rror|ERROR|failed!|fatal' "$dir/ngspice.log"; then
        fail "$dir: ngspice reported an error or a failed measure"
        grep -E '(^|[^_a-z])[Ee]rror|ERROR|failed!|fatal' "$dir/ngspice.log" | head -5
        return 1
    fi
    sed -n '/^results begin$/,/^results end$/p' "$dir/ngspice.log" | sed '1d;$d' >"$dir/results.txt"
    if [ ! -s "$dir/results.txt" ]; then
        fail "$dir: no result block"
        return 1
    fi
    if grep -vqE '^[a-z0-9_]+ = -?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$' "$dir/results.txt"; then
        fail "$dir: unparsed result line"
        grep -vE '^[a-z0-9_]+ = -?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$' "$dir/results.txt"
        return 1
    fi
    return 0
}

# value of one result; empty when missing
value() {
    awk -v name="$2" '$1 == name { print $3 }' "$1/results.txt"
}

# check "expr" with awk over named values; $1 folder, $2 label, $3 awk condition, rest names
check() {
    local dir=$1 label=$2 cond=$3
    shift 3
    local assigns=() name v
    for name in "$@"; do
        v=$(value "$dir" "$name")
        if [ -z "$v" ]; then
            fail "$dir: result $name missing"
            return
        fi
        assigns+=(-v "$name=$v")
    done
    if ! awk "${assigns[@]}" "BEGIN { exit !($cond) }"; then
        fail "$dir: $label ($cond)"
    fi
}

square_names="vdd capture_errors reset_errors x_min_idle s_excursion_idle x_min_d_rise x_min_set clk_q_rise_ps clk_q_fall_ps clk_qn_rise_ps clk_qn_fall_ps reset_q_fall_ps reset_qn_rise_ps window_ps"
sine_names="sine_capture_errors sine_x_min_idle sine_clk_q_rise_ps sine_clk_q_fall_ps"

run_corner() {
    local name=$1 lib=$2 temp=$3 vdd=$4 dir freq shift

    # square clock
    dir=$out/$name/square
    if run_deck "$dir" "$square_deck" "" "$lib" "$temp" "$vdd"; then
        for n in $square_names; do
            [ -n "$(value "$dir" "$n")" ] || fail "$dir: result $n missing"
        done
        check "$dir" "supply level" "vdd > $vdd - 0.005 && vdd < $vdd + 0.005" vdd
        check "$dir" "wrong capture" "capture_errors == 0" capture_errors
        check "$dir" "reset" "reset_errors == 0" reset_errors
        check "$dir" "X switched while D equals Q" "x_min_idle >= 0.9 * vdd" x_min_idle vdd
        check "$dir" "S moved while D equals Q" "s_excursion_idle <= 0.1 * vdd" s_excursion_idle vdd
        check "$dir" "charge sharing onto X when D rises" "x_min_d_rise >= 0.6 * vdd" x_min_d_rise vdd
        check "$dir" "X did not switch on a capture of 1" "x_min_set <= 0.5 * vdd" x_min_set vdd
        echo "$name square:"
        sed 's/^/  /' "$dir/results.txt"
    fi

    # sinusoidal clock, reported only: D moves at the trough (shift 0) and at the crest (shift 0.5)
    [ $sine -eq 1 ] || return $status
    for freq in 500e6 1e9; do
        for shift in 0 0.5; do
            dir=$out/$name/sine_${freq}_${shift}
            if run_deck "$dir" "$sine_deck" ".param fclk=$freq dshift=$shift" "$lib" "$temp" "$vdd"; then
                for n in $sine_names; do
                    [ -n "$(value "$dir" "$n")" ] || fail "$dir: result $n missing"
                done
                echo "$name sine $freq Hz, D shift $shift: $(tr '\n' ' ' <"$dir/results.txt")"
            fi
        done
    done
    return $status
}

# corners in parallel, one ngspice thread each
mkdir -p "$out"
for corner in typ_1p20V_25C:mos_tt:25:1.20 slow_1p08V_125C:mos_ss:125:1.08 fast_1p32V_m40C:mos_ff:-40:1.32; do
    IFS=: read -r name lib temp vdd <<<"$corner"
    run_corner "$name" "$lib" "$temp" "$vdd" >"$out/$name.txt" 2>&1 &
done
for corner in typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C; do
    wait -n || status=1
done
for corner in typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C; do
    cat "$out/$corner.txt"
done
grep -q '^FAIL' "$out"/*.txt && status=1

if [ $status -ne 0 ]; then
    echo "sccerrb_1 function: FAILED"
else
    echo "sccerrb_1 function: passed"
fi
exit $status
