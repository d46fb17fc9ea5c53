#!/usr/bin/env bash
# The sequencer through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd,
# $FLOW_HOME), then its three figures from flow/report.py.
#   flow/run.sh RUN_FOLDER    by hand (make flow: build/flow)
#   flow/run.sh               under signoff: $SIGNOFF_DIR/orfs
# The flow's log is RUN_FOLDER/flow.log; on failure its tail goes to stderr and the exit is 1.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ $# -ge 1 ]]; then
  run=$1
elif [[ -n ${SIGNOFF_DIR:-} ]]; then
  run=$SIGNOFF_DIR/orfs
else
  echo "usage: flow/run.sh RUN_FOLDER (or set SIGNOFF_DIR)" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
command -v python3 >/dev/null || { echo "missing tool: python3" >&2; exit 1; }

mkdir -p "$run"
run=$(cd "$run" && pwd)
# no figure from an earlier run
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/flow.log"

# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp

cd "$run"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
    NUM_CORES=2 >"$run/flow.log" 2>&1; then
  tail -n 40 "$run/flow.log" >&2
  echo "flow/run.sh: the flow failed, log in $run/flow.log" >&2
  exit 1
fi

python3 "$root/flow/report.py" "$run"
