#!/usr/bin/env bash
# The trim controller through the stock OpenROAD flow on sky130hd, then its routing and slack figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow (ORFS) folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder of the sky130A kit}"

# Fresh run folder
# The flow runs from the run folder and never from $FLOW_HOME, because its extraction step writes a scratch file
# into the current folder.
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results flow.log

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish \
    > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow: the OpenROAD flow failed, log in $work/flow.log" >&2
  exit 1
fi

design=sky130hd/trim_ctrl/base
PYTHONPATH="$root" python3 -m measure.flow_reports "$work/reports/$design" "$work/logs/$design"
