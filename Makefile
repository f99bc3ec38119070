CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQUENCER := build/rtl/wake_sequencer.spice
SEQUENCER_DUAL := build/rtl/wake_sequencer_dual.spice
VENV := build/venv
PYTHON := $(VENV)/bin/python3

# benches call python3 in their post scripts, so signoff runs with the venv first on PATH
WITH_VENV := PATH=$(abspath $(VENV))/bin:$$PATH

# the drawn core needs the klayout module: the tool's own python, else the venv's
LAYOUT_PYTHON := $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all main test clean layout codes-all dual-sweep

all: $(VENV)/ready $(SEQUENCER) $(SEQUENCER_DUAL) layout

layout: | $(VENV)/ready
	$(LAYOUT_PYTHON) layout/front_end.py build/layout doc/plots/front_end_layout.png doc/plots/front_end_dual_layout.png

# Debian's python3 refuses pip installs outside a venv (PEP 668)
$(VENV)/ready: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# one lane and two lanes from the same RTL
$(patsubst %.spice,%.json,$(SEQUENCER) $(SEQUENCER_DUAL)): build/rtl/%.json: rtl/wake_sequencer.sv rtl/synth.tcl
	mkdir -p build/rtl
	TMPDIR=/tmp SEQUENCER_TOP=$* yosys -q -l build/rtl/$*.synth.log -c rtl/synth.tcl

$(SEQUENCER) $(SEQUENCER_DUAL): build/rtl/%.spice: build/rtl/%.json tools/netlist_to_spice.py $(VENV)/ready
	$(PYTHON) tools/netlist_to_spice.py $< -o $@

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

# the two-lane rows at the corners that CI leaves out, each run into a folder of its own;
# the two lanes runs are the longest, about 25 CPU minutes each alone
DUAL_SWEEP := build/dual_sweep
DUAL := $(WITH_VENV) signoff sim signoff/phase_rotator_dual.toml
DUAL_RUNS := frontend_ss_hot frontend_ff_cold frontend_samples_ff_cold lanes_ss_hot lanes_ff_cold \
  power_ss_hot power_ff_cold standby_ss_hot standby_ff_cold limiting_ff_rc_low_hot

dual-sweep: doc/records/dual_sweep.csv

$(DUAL_SWEEP)/frontend_%/done: | all
	mkdir -p $(DUAL_SWEEP)
	$(DUAL) frontend --corner $* --at freq=1e9 --samples 0 -j 1 --out $(@D) > $(@D).log 2>&1
	touch $@

$(DUAL_SWEEP)/frontend_samples_ff_cold/done: | all
	mkdir -p $(DUAL_SWEEP)
	$(DUAL) frontend --corner ff_cold --at freq=1e9 --samples 20 -j 4 --out $(@D) > $(@D).log 2>&1
	touch $@

$(DUAL_SWEEP)/lanes_%/done: | all
	mkdir -p $(DUAL_SWEEP)
	$(DUAL) lanes --corner $* --at freq=1e9 --samples 0 -j 1 --out $(@D) > $(@D).log 2>&1
	touch $@

$(DUAL_SWEEP)/power_%/done: | all
	mkdir -p $(DUAL_SWEEP)
	$(DUAL) power --corner $* --at freq=1.4e9 --samples 0 -j 1 --out $(@D) > $(@D).log 2>&1
	touch $@

$(DUAL_SWEEP)/standby_%/done: | all
	mkdir -p $(DUAL_SWEEP)
	$(DUAL) standby --corner $* --samples 0 -j 1 --out $(@D) > $(@D).log 2>&1
	touch $@

$(DUAL_SWEEP)/limiting_%/done: | all
	mkdir -p $(DUAL_SWEEP)
	$(DUAL) limiting --corner $* --at freq=1.4e9 --samples 0 -j 1 --out $(@D) > $(@D).log 2>&1
	touch $@

doc/records/dual_sweep.csv: $(foreach run,$(DUAL_RUNS),$(DUAL_SWEEP)/$(run)/done) tools/dual_sweep.py
	mkdir -p doc/records
	$(PYTHON) tools/dual_sweep.py signoff/phase_rotator_dual.toml $(foreach run,$(DUAL_RUNS),$(DUAL_SWEEP)/$(run)) -o $@

clean:
	rm -rf build spec
