#!/bin/sh
# ==============================================================================
# run.sh  line latch bench and reset test in Icarus
# ==============================================================================
set -eu

root=$(pwd)
cd "$SIGNOFF_DIR"

# compile
iverilog -g2012 -Wall -Wno-timescale -s tachy_latch_tb -o tachy_latch_tb.vvp \
  "$root/bench/logic/tachy_latch_tb.sv" "$root/rtl/tachy_latch.sv"

# simulate
vvp -n tachy_latch_tb.vvp > tachy_latch_tb.log
cat tachy_latch_tb.log

# each figure exactly once
python3 "$root/bench/logic/check_log.py" tachy_latch_tb.log failures unknown_outputs
