#!/usr/bin/env bash
# rx_logic through the asap7 platform's stock OpenROAD flow, every result under the folder given, to the stage given
# (finish unless named)
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
stage=${2:-finish}

# signoff sets OMP_NUM_THREADS=1 for a bench, which plain nproc follows, so the flow reads the machine's own count.
# It takes at most four, because signoff runs the other benches beside it. FLOW_THREADS overrides both.
threads=${FLOW_THREADS:-$(nproc --all)}
if [ -z "${FLOW_THREADS:-}" ] && [ "$threads" -gt 4 ]; then
  threads=4
fi
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$threads")
"${orfs[@]}" "$stage"
if [ "$stage" = floorplan ]; then
  "${orfs[@]}" run RUN_SCRIPT="$here/floorplan.tcl" RUN_LOG_NAME_STEM=2_5_derate
fi
