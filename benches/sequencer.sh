#!/usr/bin/env bash
set -euo pipefail

if [[ -z "${SIGNOFF_DIR:-}" ]]; then
  echo "sequencer.sh: SIGNOFF_DIR is not set, and the bench needs a run folder to work in" >&2
  exit 2
fi
if [[ ! -d "$SIGNOFF_DIR" ]]; then
  echo "sequencer.sh: the run folder $SIGNOFF_DIR does not exist" >&2
  exit 2
fi

# one lane by default, or the two-lane build
case ${1:-single} in
  single) build=wake_sequencer ;;
  dual) build=wake_sequencer_dual ;;
  *)
    echo "usage: sequencer.sh [single|dual]" >&2
    exit 2
    ;;
esac

rtl=${SEQUENCER_RTL:-rtl/wake_sequencer.sv}
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

if [[ ! -f "$rtl" ]]; then
  echo "sequencer.sh: no RTL at $rtl" >&2
  exit 1
fi

# FUNCTIONAL picks the kit's models without specify blocks. Their flop cells
# take a UNIT_DELAY macro, which must be defined for a clean compile.
run_bench() {
  local top=$1 bench=$2 result=$3
  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s "$top" -o "$SIGNOFF_DIR/$top.vvp" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$rtl" "$bench" \
    > "$SIGNOFF_DIR/$top.compile.log" 2>&1 || {
    cat "$SIGNOFF_DIR/$top.compile.log" >&2
    echo "sequencer.sh: $top did not compile" >&2
    return 1
  }
  vvp -n "$SIGNOFF_DIR/$top.vvp" > "$SIGNOFF_DIR/$top.log" 2>&1 || {
    tail -n 20 "$SIGNOFF_DIR/$top.log" >&2
    echo "sequencer.sh: $top did not run to its end" >&2
    return 1
  }
  grep -E "^$result = [0-9]+$" "$SIGNOFF_DIR/$top.log" || {
    echo "sequencer.sh: $top printed no '$result' line; see $SIGNOFF_DIR/$top.log" >&2
    return 1
  }
}

run_bench "${build}_tb" "rtl/${build}_tb.sv" failures
run_bench "${build}_reset_tb" "rtl/${build}_reset_tb.sv" unknown_outputs
