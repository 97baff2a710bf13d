# liaison-ref: characterisation, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff pending char solve netlist lock clean crossings spread model

# the whole check: what CI runs
test: unit signoff pending

unit: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist gds model
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# generated netlist, kept equal to its generator
netlist: netlist/liaison_ref_core.spice

netlist/liaison_ref_core.spice: netlist/make_core.py
	$(PYTHON) netlist/make_core.py

# Verilog-A model, loaded by every simulation of the models configuration
model: build/model/liaison_ref.osdi

build/model/liaison_ref.osdi: model/liaison_ref.va
	mkdir -p build/model
	/usr/local/bin/openvaf model/liaison_ref.va -o $@

# drawn core and amplifier, redrawn on every call so that a patched copy redraws too
.PHONY: gds layout-png
gds:
	$(PYTHON) layout/liaison_ref_core.py
	$(PYTHON) layout/liaison_ref_amp.py

layout-png: gds
	$(PYTHON_EXE) doc/plot_layout.py

char:
	$(PYTHON) char/characterise.py

solve:
	$(PYTHON) char/solve.py

# recorded runs outside CI, three signoff sim runs at a time
crossings: netlist gds model
	$(PYTHON) bench/crossings.py

spread: netlist gds model
	$(PYTHON) bench/spread.py

# 300 mismatch samples of the op bench and their split by group, two cores
.PHONY: mismatch plots
mismatch: netlist gds model
	$(PYTHON) bench/mismatch.py

# curves from signoff sim runs at tt, slow and fast, two at a time, and the layouts
plots: netlist model layout-png
	$(PYTHON) doc/plot_curves.py

# refresh the locked files while working; CI compares them itself
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
