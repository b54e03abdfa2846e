#!/usr/bin/env bash
# rx_logic through the asap7 platform's stock OpenROAD flow, every result under the folder given
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# signoff gives a bench one thread (OMP_NUM_THREADS, which the flow's nproc follows); FLOW_THREADS gives more
threads=${FLOW_THREADS:-1}
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$threads" finish
