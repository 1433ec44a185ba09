#!/usr/bin/env bash
# Phase generator through the stock OpenROAD flow: flow/orfs/run.sh RUN_DIR
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 RUN_DIR" >&2
  exit 2
fi

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)

# Tools and kit
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad yosys klayout python3; do
  command -v "$tool" > /dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done
for file in "$FLOW_HOME/Makefile" \
  "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib" \
  "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib"; do
  [ -f "$file" ] || { echo "run.sh: $file not found" >&2; exit 1; }
done

# A fresh run every time, so that no stage is taken from an older one
mkdir -p "$1"
run_dir=$(cd "$1" && pwd)
rm -rf "$run_dir"/{logs,objects,reports,results} "$run_dir/flow.log"

# The run stops at 6_final. The flow's own make lvs fails as installed, and
# its make drc deck asks KLayout for four threads, so neither is run here.
status=0
make -C "$run_dir" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$run_dir" \
  NUM_CORES="${NUM_CORES:-2}" \
  finish > "$run_dir/flow.log" 2>&1 || status=$?

if [ $status -ne 0 ]; then
  echo "run.sh: the flow stopped with status $status, see $run_dir/flow.log" >&2
  tail -n 20 "$run_dir/flow.log" >&2
  exit $status
fi
