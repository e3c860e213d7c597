#!/usr/bin/env bash
set -u
here=$(cd "$(dirname "$0")" && pwd)

usage() {
    echo "usage: $0 LEF... -- CELL..." >&2
    exit 2
}

# arguments
lefs=()
while [ $# -gt 0 ] && [ "$1" != "--" ]; do
    lefs+=("$1")
    shift
done
[ $# -gt 0 ] || usage
shift
[ $# -gt 0 ] || usage

if [ -z "${FLOW_HOME:-}" ]; then
    echo "pin access: FAILED, FLOW_HOME is not set"
    exit 1
fi
platform=$FLOW_HOME/platforms/ihp-sg13g2
absolute=()
for lef in "$platform/lef/sg13g2_tech.lef" "$platform/lef/sg13g2_stdcell.lef" "${lefs[@]}"; do
    if [ ! -f "$lef" ] || [ ! -r "$lef" ]; then
        echo "pin access: FAILED, cannot read $lef"
        exit 1
    fi
    absolute+=("$(realpath "$lef")")
done

# run folder
run=$(mktemp -d)
trap 'rm -rf "$run"' EXIT
export PIN_ACCESS_PLATFORM=$platform
export PIN_ACCESS_LEFS=$(printf '%s\n' "${absolute[@]:2}")
export PIN_ACCESS_CELLS=$(printf '%s\n' "$@")
export PIN_ACCESS_REPORT=$run/report

(cd "$run" && openroad -threads max -no_init -no_splash -exit "$here/pin_access.tcl") > "$run/log" 2>&1
status=$?

[ -f "$run/report" ] && cat "$run/report"
if [ $status -eq 0 ] && tail -n 1 "$run/report" 2>/dev/null | grep -q '^pin access: passed'; then
    exit 0
fi
if ! tail -n 1 "$run/report" 2>/dev/null | grep -q '^pin access: FAILED'; then
    echo "pin access: FAILED, openroad ended with status $status and no verdict; the end of its log:"
    tail -n 20 "$run/log"
fi
exit 1
