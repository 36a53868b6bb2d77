#!/usr/bin/env bash
# sopra_seq through the stock OpenROAD flow on sky130hd, then its sign-off figures
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
export TMPDIR=/tmp
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

settle_cycles=$(make -s --no-print-directory -C "$root" settle-cycles)
if ! [[ $settle_cycles =~ ^[1-9][0-9]*$ ]]; then
  echo "seq_flow: SETTLE_CYCLES from the Makefile is '$settle_cycles'" >&2
  exit 1
fi

# run folder
work=${SIGNOFF_DIR:-$root/build/seq_flow}/flow
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# The flow's own make must not inherit the settings of a make that called this script.
start=$SECONDS
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/sopra_seq/config.mk" WORK_HOME="$work" PROJECT_ROOT="$root" \
    SETTLE_CYCLES="$settle_cycles" NUM_CORES="${NUM_CORES:-2}" > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "seq_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "seq_flow: flow finished in $((SECONDS - start)) s, SETTLE_CYCLES = $settle_cycles" >&2

python3 "$root/measure/seq_flow.py" --dir "$work"
