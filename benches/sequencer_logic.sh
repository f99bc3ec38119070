#!/usr/bin/env bash
set -euo pipefail

# Called from a deck's .control, so it works in the run folder. "bridge" comes
# before the first analysis and "model" just before the transient, because
# sequencer_bridge.c hands over to Icarus only once the vvp file exists.
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
ngspice_share=$(dirname "$(command -v ngspice)")/../share/ngspice/scripts/src
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

case ${1:-} in
  bridge)
    rm -f wake_sequencer_logic.vvp
    gcc -O2 -shared -fPIC -I"$ngspice_share" -o sequencer_bridge.so "$root/benches/sequencer_bridge.c"
    ;;
  model)
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s wake_sequencer_logic ${SEQUENCER_LOGIC_FLAGS:-} \
      -o wake_sequencer_logic.vvp "$root/rtl/wake_sequencer_logic.sv" "$cells/primitives.v" \
      "$cells/sky130_fd_sc_hd.v" "$root/rtl/wake_sequencer.sv"
    ;;
  *)
    echo "usage: sequencer_logic.sh bridge|model" >&2
    exit 2
    ;;
esac
