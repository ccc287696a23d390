#!/bin/sh
# ==============================================================================
# run.sh  line latch through the stock OpenROAD flow
# ==============================================================================
set -eu

root=$(pwd)
work="$SIGNOFF_DIR/orfs"
mkdir -p "$work"
cd "$work"

# flow
# Every output goes under WORK_HOME in the run folder, and make runs from there
# because some steps write into their working folder.
make -f "$FLOW_HOME/Makefile" \
  FLOW_HOME="$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish > flow.log 2>&1 || { tail -n 40 flow.log >&2; exit 1; }

# figures
python3 "$root/flow/figures.py" "$work" tachy_latch
