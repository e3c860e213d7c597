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

extracted_function() {
    signoff extract signoff/rasinel.toml rasinel_sccerrb_1 &&
        bash benches/run_sccerrb_1_function.sh --netlist build/extracted/rasinel_sccerrb_1.spice
}

step "build" make --no-print-directory tool JOBS="$jobs"
step "unit tests" make --no-print-directory unit JOBS="$jobs"
step "layouts" make --no-print-directory layouts JOBS="$jobs"
step "cell area" area_row
step "schematic benches" bash benches/run_sccerrb_1_function.sh
step "extracted benches" extracted_function
step "signoff" make --no-print-directory signoff JOBS="$jobs"

echo "== signoff/pending"
cat signoff/pending
echo "check: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
