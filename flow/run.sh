#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"

if [ ! -f "$flow_home/Makefile" ]; then
  echo "flow: $flow_home does not hold the OpenROAD flow" >&2
  exit 1
fi

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# The flow's own lvs target fails as installed, so the run stops at finish. The folder is
# emptied first because a failed final report leaves a log that make takes as done.
if ! make --file="$flow_home/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    SIALDO_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi
