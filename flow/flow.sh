#!/usr/bin/env bash
# ============================================================================
# flow.sh  trim_ctrl through ORFS, then timing one corner at a time
# ============================================================================
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$(mkdir -p "${1:-$ROOT/build/flow}" && cd "${1:-$ROOT/build/flow}" && pwd)
CORES=${NUM_CORES:-2}
(( CORES > 2 )) && CORES=2

# Yosys's abc hangs where TMPDIR is long and TERM unset or dumb.
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
# ORFS is installed read-only and writes some files into its working folder,
# so make runs in the work folder with every output under it. Every run starts
# afresh, because make does not see a change of config.mk.
cd "$WORK"
rm -rf logs objects reports results timing flow.log
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" PROJECT_ROOT="$ROOT" \
  WORK_HOME="$WORK" NUM_CORES="$CORES" finish > flow.log 2>&1 || {
  tail -30 flow.log
  echo "flow.sh: the ORFS flow failed, see $WORK/flow.log" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Timing of the routed block
# ----------------------------------------------------------------------------
RESULTS=$WORK/results/sky130hd/trim_ctrl/base
KIT_LIB_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
mkdir -p timing

for corner in slow fast; do
  case $corner in
    slow) lib=$KIT_LIB_DIR/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$KIT_LIB_DIR/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  TIMING_CORNER=$corner TIMING_LIB=$lib TIMING_ODB=$RESULTS/6_final.odb \
    TIMING_SPEF=$RESULTS/6_final.spef TIMING_SDC=$ROOT/flow/constraint.sdc \
    TIMING_REPORT=timing/$corner.rpt \
    openroad -no_init -exit -threads 1 "$ROOT/flow/timing.tcl" > timing/$corner.log 2>&1 || {
    tail -20 timing/$corner.log
    echo "flow.sh: timing at the $corner corner failed" >&2
    exit 1
  }
done
