CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQUENCER := build/rtl/wake_sequencer.spice
VENV := build/venv
PYTHON := $(VENV)/bin/python3

# benches call python3 in their post scripts, so signoff runs with the venv first on PATH
WITH_VENV := PATH=$(abspath $(VENV))/bin:$$PATH

# the drawn core needs the klayout module: the tool's own python, else the venv's
LAYOUT_PYTHON := $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all main test clean layout codes-all

all: $(VENV)/ready $(SEQUENCER) layout

layout: | $(VENV)/ready
	$(LAYOUT_PYTHON) layout/front_end.py build/layout doc/plots/front_end_layout.png

# Debian's python3 refuses pip installs outside a venv (PEP 668)
$(VENV)/ready: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

build/rtl/wake_sequencer.json: rtl/wake_sequencer.sv rtl/synth.tcl
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

$(SEQUENCER): build/rtl/wake_sequencer.json tools/netlist_to_spice.py $(VENV)/ready
	$(PYTHON) tools/netlist_to_spice.py build/rtl/wake_sequencer.json -o $@

main: all
	@echo "main: the rotate testbench at tt and 1.0 GHz, the whole macro woken by its sequencer and"
	@echo "main: stepped through eight codes; about 2 minutes on one core"
	$(WITH_VENV) signoff sim signoff/phase_rotator.toml rotate --corner tt --at freq=1e9 --samples 0 -j 1 --out build/main
	@echo "main: waveforms (out_p - out_n, pd, ready, code) in build/main/spec/rotate/tt_freq_1000000000.0/rotate.txt"

# the drawn blocks' configurations are small, so they run beside the macro's, each into a log
# that is printed once all have ended
BLOCKS := $(filter-out signoff/phase_rotator.toml,$(CONFIGS))

test: all
	$(PYTHON) -m pytest -q tests
	mkdir -p build/logs
	status=0; \
	for config in $(BLOCKS); do \
	  name=$$(basename $$config .toml); \
	  ( $(WITH_VENV) signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; \
	$(WITH_VENV) signoff run signoff/phase_rotator.toml || status=1; \
	wait; \
	for config in $(BLOCKS); do \
	  name=$$(basename $$config .toml); \
	  cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

# every code on transistors at tt and 1.0 GHz beside the model's figures; about 3.7 CPU hours,
# 33 minutes with make -j 8
RECORDS := build/records
CHUNKS := $(shell seq 0 15)
RECORD_AT := --corner tt --at freq=1e9 --samples 0 -j 1

codes-all: doc/records/codes_all_tt_1g0.csv

$(RECORDS)/decks: tools/codes_all.py | $(VENV)/ready
	$(PYTHON) tools/codes_all.py decks $(RECORDS)
	touch $@

$(RECORDS)/chunk_%/done: $(RECORDS)/decks | all
	$(WITH_VENV) signoff sim records/codes_all.toml codes_all_$* $(RECORD_AT) --out $(RECORDS)/chunk_$* > $(RECORDS)/chunk_$*.log 2>&1
	touch $@

$(RECORDS)/model/done: | all
	$(WITH_VENV) signoff sim signoff/phase_rotator.toml model $(RECORD_AT) --out $(RECORDS)/model > $(RECORDS)/model.log 2>&1
	touch $@

doc/records/codes_all_tt_1g0.csv: $(foreach chunk,$(CHUNKS),$(RECORDS)/chunk_$(chunk)/done) $(RECORDS)/model/done
	mkdir -p doc/records
	$(PYTHON) tools/codes_all.py collect $(RECORDS)/chunk_*/spec/codes_all_*/*/post.log \
	  --model $(RECORDS)/model/spec/model/*/model_codes.csv -o $@

clean:
	rm -rf build spec
