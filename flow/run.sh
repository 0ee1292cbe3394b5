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
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
  FLOW_VARIANT=base "$target"
