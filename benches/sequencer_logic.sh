#!/usr/bin/env bash
set -euo pipefail

# Called from a deck's .control, so it works in the run folder. "bridge" comes
# before the first analysis and "model" just before the transient, because
# sequencer_bridge.c hands over to Icarus only once the vvp file exists.
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
ngspice_share=$(dirname "$(command -v ngspice)")/../share/ngspice/scripts/src
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

usage() {
  echo "usage: sequencer_logic.sh bridge|model [single|dual]" >&2
  exit 2
}

# one lane by default, or the two-lane model of sequencer_logic_dual.inc
case ${2:-single} in
  single)
    model=wake_sequencer_logic
    bridge=sequencer_bridge
    bridge_flags=()
    ;;
  dual)
    model=wake_sequencer_dual_logic
    bridge=sequencer_dual_bridge
    bridge_flags=(-DDUAL)
    ;;
  *) usage ;;
esac

case ${1:-} in
  bridge)
    rm -f "$model.vvp"
    gcc -O2 -shared -fPIC -I"$ngspice_share" "${bridge_flags[@]}" -o "$bridge.so" \
      "$root/benches/sequencer_bridge.c"
    ;;
  model)
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s "$model" ${SEQUENCER_LOGIC_FLAGS:-} \
      -o "$model.vvp" "$root/rtl/wake_sequencer_logic.sv" "$cells/primitives.v" \
      "$cells/sky130_fd_sc_hd.v" "$root/rtl/wake_sequencer.sv"
    ;;
  *) usage ;;
esac
