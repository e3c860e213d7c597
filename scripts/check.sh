#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
jobs=${JOBS:-$(nproc)}
passed=0
failed=0

step() {
    local name=$1
    shift
    local start=$SECONDS
    echo "== $name"
    if "$@"; then
        passed=$((passed + 1))
        echo "== $name: passed in $((SECONDS - start)) s"
    else
        failed=$((failed + 1))
        echo "== $name: FAILED in $((SECONDS - start)) s"
    fi
}

# the area row's stand-in while signoff measures the bounding box (see signoff/pending)
area_row() {
    python3 scripts/cell_area.py build/lef/rasinel_sccerrb_1.lef rasinel_sccerrb_1 signoff/rasinel.limits.toml sccerrb_1_area
}

# router regression cells under the kit's DRC, where a listed miss leaves signoff open, not failed, and the
# template test cells under DRC, LVS and the LEF check
router_cases() {
    make --no-print-directory cases JOBS="$jobs" &&
        signoff run signoff/cases.toml --only drc -j "$jobs" &&
        signoff run tests/cases/template_cases.toml --only drc,lvs,lef -j "$jobs"
}

step "build" make --no-print-directory tool JOBS="$jobs"
step "unit tests" make --no-print-directory unit JOBS="$jobs"
step "layouts" make --no-print-directory layouts JOBS="$jobs"
step "cell area" area_row
step "router cases" router_cases
step "pin access tests" bash tests/pin_access_test.sh
step "pin access" make --no-print-directory pin-access JOBS="$jobs"
step "routed block" make --no-print-directory block JOBS="$jobs"
step "characterisation" make --no-print-directory liberty JOBS="$jobs"
step "characteriser tests" bash tests/char_test.sh
step "bench tests" bash -c "bash tests/cmlbias_bench_test.sh && bash tests/cml2cmos_bench_test.sh && bash tests/first_capture_bench_test.sh"
step "signoff" make --no-print-directory signoff JOBS="$jobs"

echo "== signoff/pending"
cat signoff/pending
echo "check: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
