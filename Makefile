# Lorset
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps check test signoff loop bands noise logic clean

# Python packages the project imports
deps: $(VENV)/ready

$(VENV)/ready: requirements.txt
	@echo "make: installing Python packages into $(VENV)"
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# Tests, then the whole sign-off, then the open items
check: deps
	@command -v ngspice >/dev/null || { echo "make: ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "make: signoff is not installed"; exit 1; }
	python3 -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo "== signoff/pending =="; cat signoff/pending; exit $$status

test: deps
	python3 -m pytest -q tests

# Loop bench at one corner, then 40 cycles of the whole IP from 20 ps off lock, and their plot
LOOP_RUN = build/signoff/lorset.sim.loop/spec/loop/$(CORNER)
loop: deps
	signoff sim signoff/lorset.toml loop --corner $(CORNER)
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_HEADER=$(CURDIR)/$(LOOP_RUN)/header.spice \
	  SIGNOFF_NETLIST=$(CURDIR)/$(LOOP_RUN)/cells.spice SIGNOFF_DIR=$(CURDIR)/$(LOOP_RUN)/lock \
	  SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/lorset.sim.loop/spice \
	  python3 bench/loop.py lock --start $(LOOP_RUN)
	python3 bench/plots.py loop $(LOOP_RUN)/lock doc/lock_transient_$(CORNER).png

# Tuning curves at one corner, and their plot
bands: deps
	signoff sim signoff/lorset.toml vco_bands --corner $(CORNER)
	python3 bench/plots.py bands build/signoff/lorset.sim.vco_bands/spec/vco_bands/$(CORNER) doc/tuning_$(CORNER).png

# Oscillator phase noise at one corner, and its plot by source
noise: deps
	signoff sim signoff/lorset.toml vco_noise --corner $(CORNER)
	python3 bench/plots.py noise build/signoff/lorset.sim.vco_noise/spec/vco_noise/$(CORNER) doc/phase_noise_$(CORNER).png

# Control logic: lint, synthesis without latches, then its bench
RTL := $(addprefix rtl/,lorset_ctrl.sv registers.sv sequencer.sv freq_counter.sv band_search.sv lock_monitor.sv)
logic: deps
	verilator --lint-only -Wall -Irtl --top-module lorset_ctrl $(RTL)
	yosys -q -p 'read_slang -I rtl --top lorset_ctrl $(RTL); synth -top lorset_ctrl; select -assert-none t:$$_DLATCH* t:$$dlatch*'
	signoff sim signoff/lorset.toml logic --corner tt

clean:
	rm -rf build
