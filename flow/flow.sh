#!/usr/bin/env bash
# rx_logic through the asap7 platform's stock OpenROAD flow, every result under the folder given, to the stage given
# (finish unless named)
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
stage=${2:-finish}

# signoff gives a bench one thread (OMP_NUM_THREADS, which the flow's nproc follows); FLOW_THREADS gives more
threads=${FLOW_THREADS:-1}
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$threads")
"${orfs[@]}" "$stage"
if [ "$stage" = floorplan ]; then
  "${orfs[@]}" run RUN_SCRIPT="$here/floorplan.tcl" RUN_LOG_NAME_STEM=2_5_derate
fi
