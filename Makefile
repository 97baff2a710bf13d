# liaison-ref: characterisation, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff pending char solve netlist lock clean crossings spread

# the whole check: what CI runs
test: unit signoff pending

unit: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist gds
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# generated netlist, kept equal to its generator
netlist: netlist/liaison_ref_core.spice

netlist/liaison_ref_core.spice: netlist/make_core.py
	$(PYTHON) netlist/make_core.py

# drawn core, redrawn on every call so that a patched copy redraws too
.PHONY: gds layout-png
gds:
	$(PYTHON) layout/liaison_ref_core.py

layout-png: gds
	$(PYTHON_EXE) doc/plot_layout.py

char:
	$(PYTHON) char/characterise.py

solve:
	$(PYTHON) char/solve.py

# recorded runs outside CI, three signoff sim runs at a time
crossings: netlist gds
	$(PYTHON) bench/crossings.py

spread: netlist gds
	$(PYTHON) bench/spread.py

# refresh the locked files while working; CI compares them itself
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
