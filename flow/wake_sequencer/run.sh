#!/usr/bin/env bash
set -euo pipefail

if [ -z "${SIGNOFF_DIR:-}" ]; then
  echo "run.sh: SIGNOFF_DIR is unset; run it through signoff, which makes the run folder" >&2
  exit 2
fi

: "${FLOW_HOME:?run.sh: FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?run.sh: PDK_ROOT must name the folder that holds sky130A}"

# the design's folder under flow/, one lane by default; its timing script and report reader are these
name=${1:-wake_sequencer}
design=$PWD/flow/$name
shared=$PWD/flow/wake_sequencer
work=$(realpath "$SIGNOFF_DIR")/flow
results=$work/results/sky130hd/$name/base
reports=$work/reports/sky130hd/$name/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cores=$(nproc)
if [ "$cores" -gt 2 ]; then cores=2; fi

# yosys's abc hangs with a long TMPDIR where TERM is unset, as in CI
export TMPDIR=/tmp

# place and route
mkdir -p "$work"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$design/config.mk" \
      WORK_HOME="$work" NUM_CORES="$cores" OR_SEED=1 finish) > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# slow and fast corners, one at a time
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  TIMING_LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib \
  TIMING_ODB=$results/6_final.odb \
  TIMING_SDC=$design/constraint.sdc \
  PLATFORM_DIR=$FLOW_HOME/platforms/sky130hd \
    openroad -no_init -no_splash -exit "$shared/timing.tcl" > "$work/timing_$name.rpt" 2>&1 || {
      tail -n 30 "$work/timing_$name.rpt" >&2
      echo "run.sh: timing at the $name corner failed" >&2
      exit 1
    }
done

python3 "$shared/figures.py" --drc "$reports/5_route_drc.rpt" \
  --slow "$work/timing_slow.rpt" --fast "$work/timing_fast.rpt"
