#!/usr/bin/env bash
# rx_logic through ORFS's stock flow; usage: flow/flow.sh [OUTPUT_FOLDER] (default build/flow)
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must name ORFS's flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit's folder}"
export TMPDIR=/tmp
cd "$root"

# A fresh flow each time, so no stage is taken from older RTL or settings
rm -rf "$out"/{logs,objects,reports,results} "$out"/tspc_{slow,fast} "$out"/tspc_delays.tcl
mkdir -p "$out"

# TSPC output delays at both corners, one ngspice run a thread
status=0
pids=()
for corner in slow fast; do
  signoff sim -j 1 signoff/quillane.toml tspc --corner "$corner" --out "$out/tspc_$corner" \
    > "$out/tspc_$corner.log" 2>&1 &
  pids+=($!)
done
for pid in "${pids[@]}"; do
  wait "$pid" || status=1
done
if [ "$status" != 0 ]; then
  echo "flow: the tspc bench failed; see $out/tspc_slow.log and $out/tspc_fast.log" >&2
  exit 1
fi
python3 flow/tspc_delays.py "$out"/tspc_slow/spec/tspc/slow/run.log \
  "$out"/tspc_fast/spec/tspc/fast/run.log "$out/tspc_delays.tcl"

# The flow
export TSPC_DELAYS="$out/tspc_delays.tcl"
make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$out" NUM_CORES="${NUM_CORES:-2}" finish
