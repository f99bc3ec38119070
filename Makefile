CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQUENCER := build/rtl/wake_sequencer.spice

.PHONY: all main test clean

all: $(SEQUENCER)

build/rtl/wake_sequencer.json: rtl/wake_sequencer.sv rtl/synth.tcl
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

$(SEQUENCER): build/rtl/wake_sequencer.json tools/netlist_to_spice.py
	python3 tools/netlist_to_spice.py build/rtl/wake_sequencer.json -o $@

main: all
	signoff sim signoff/phase_rotator.toml rotate --corner tt

test: all
	python3 -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build spec
