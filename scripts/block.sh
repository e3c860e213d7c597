#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
root=$PWD
start=$SECONDS
work=build/block
results=$work/flow/results/ihp-sg13g2/rasinel_block/base

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "block: FAILED, FLOW_HOME does not hold ORFS"
    exit 1
fi
rm -rf "$work"
mkdir -p "$work"

# the flow, on every core that this run may use
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/block/config.mk" WORK_HOME="$root/$work/flow" \
    RASINEL_HOME="$root" NUM_CORES="$(nproc)" > "$work/flow.log" 2>&1
status=$?
if [ $status -ne 0 ]; then
    echo "block: FAILED, the flow ended with status $status; the end of its log:"
    tail -n 20 "$work/flow.log"
    exit 1
fi

# the views that signoff's routed check reads
for view in 6_final.odb 6_final.gds 6_final.v; do
    if [ ! -s "$results/$view" ]; then
        echo "block: FAILED, the flow wrote no $view"
        exit 1
    fi
    cp "$results/$view" "$work/"
done

# size and time
python3 scripts/block_summary.py "$results/6_final.def" "$work/flow/logs/ihp-sg13g2/rasinel_block/base/6_report.log" \
    || exit 1
echo "block: built in $((SECONDS - start)) s"
