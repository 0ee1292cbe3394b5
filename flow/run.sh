#!/usr/bin/env bash
# Usage: flow/run.sh [RUN_FOLDER [TARGET]]   (TARGET synth stops after synthesis)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-$root/build/flow}}
target=${2:-finish}

# TOOLS
: "${FLOW_HOME:?FLOW_HOME must name OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the sky130 PDK}"
for tool in openroad yosys klayout make; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no Makefile in $FLOW_HOME" >&2; exit 1; }

# RUN FOLDER
# Yosys's abc needs a writable TMPDIR, and the flow must not depend on the caller's HOME.
mkdir -p "$run"
run=$(cd "$run" && pwd)
export ARTICL_ROOT=$root
export TMPDIR=/tmp
export HOME=$run
export OPENROAD_EXE=$(command -v openroad)
export YOSYS_EXE=$(command -v yosys)
export NUM_CORES=${NUM_CORES:-4}

# Every run starts from the RTL, because the flow's own dependencies miss an edited SDC.
cd "$run"
rm -rf logs objects reports results
flow() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
    FLOW_VARIANT=base "$@"
}

# HARDENED LANE
# OpenROAD's abstract has no antenna values, so every input pin gets a small gate area in the
# copy that the top reads, and the top repairs the nets into the lanes.
flow build_macros
lef=$run/results/sky130hd/articl_logic_articl_rx_lane/base/articl_rx_lane.lef
[ -f "$lef" ] || { echo "flow: the lane flow wrote no abstract" >&2; exit 1; }
cp "$lef" "${lef%.lef}.abstract.lef"
python3 "$root/flow/lef_antenna.py" "${lef%.lef}.abstract.lef" "$lef"

# The lane's Liberty views are written again one corner a session (see flow/lane_models.tcl),
# over the stock step's slow and fast views and beside the typical one that synthesis reads.
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95 typ:tt_025C_1v80; do
  ARTICL_LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib \
  ARTICL_RESULTS=$(dirname "$lef") \
  ARTICL_RC=$FLOW_HOME/platforms/sky130hd/setRC.tcl \
  ARTICL_LIBRARY=articl_rx_lane_${corner%%:*} \
  ARTICL_MODEL=$(dirname "$lef")/articl_rx_lane_${corner%%:*}.lib \
    openroad -exit -no_init -threads 1 "$root/flow/lane_models.tcl" \
    > "$(dirname "$lef")/lane_model_${corner%%:*}.log" 2>&1 \
    || { echo "flow: the lane's ${corner%%:*} model failed" >&2; exit 1; }
done

# TOP
flow "$target"
