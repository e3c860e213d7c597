# sourced by the shell tests: a scratch folder, and each check's verdict with a count
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0
checks=0

check() {
    checks=$((checks + 1))
    if eval "$2"; then echo "pass: $1"; else echo "FAIL: $1"; failures=$((failures + 1)); fi
}

finish() {
    echo "$((checks - failures)) passed, $failures failed"
    [ "$failures" -eq 0 ]
}

# one bench on a stand-in cell at the typical corner: CONFIG BENCH STANDIN [OPTION ...]
simulate() {
    local config=$1 bench=$2 standin=$3
    shift 3
    signoff sim "$config" "$bench" --schematic --corner typ_1p20V_25C -j 1 -D standin="$standin" \
        --out "$work/$standin" "$@" > "$work/out" 2>&1
    status=$?
    sed 's/^/    /' "$work/out"
}

# a figure that the last run printed
figure() { sed -n "s/.*[:,] $1=\([^,]*\).*/\1/p" "$work/out" | head -n 1; }
