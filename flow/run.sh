#!/usr/bin/env bash
# seq through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
period=${1:-50}
variant=period$period
work=$root/build/flow

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

# Start from an empty variant
rm -rf "$work"/{logs,objects,reports,results}/ihp-sg13g2/seq/"$variant"

# Run every step up to the final reports
# Two threads are enough, and with eight on a busy machine each global placement took 20 s.
echo "flow: seq at $period ns into $work, variant $variant"
start=$SECONDS
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/seq/config.mk" \
    WORK_HOME="$work" \
    FLOW_VARIANT="$variant" \
    SEQ_PERIOD_NS="$period" \
    NUM_CORES=2 \
    finish
echo "flow: done in $((SECONDS - start)) s"
