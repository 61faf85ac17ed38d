# Leytherm build and test entry points
CONFIG := signoff/leytherm.toml
CORE_CONFIG := signoff/leytherm_core.toml

# Private Python environment for the scripts and tests; benches run python3 from PATH.
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: rate test pytest generated layout signoff pending plots clean

# whole circuit at the typical corner, prints the rate
rate: $(VENV)/ready layout
	signoff sim $(CONFIG) osc --corner tt

# everything CI runs
test: pending generated pytest layout signoff

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet numpy scipy pytest klayout
	touch $@

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# the committed trim resistor netlist must equal its generator's output
generated: $(VENV)/ready
	$(PYTHON) cells/gen_trim_resistor.py
	git diff --exit-code -- cells/trim_resistor.spice

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# drawn core; the GDS stays in build/
layout: $(VENV)/ready
	$(PYTHON) layout/leytherm_core.py --out build/layout/leytherm_core.gds

# The drawn core's short run goes alongside the macro's; its log follows the macro's verdict.
signoff: $(VENV)/ready layout
	signoff run $(CORE_CONFIG) > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); macro=$$?; \
	wait $$core; drawn=$$?; \
	cat build/signoff_core.log; \
	exit $$(( macro != 0 || drawn != 0 ))

# datasheet plots from the last sign-off run's logs; needs matplotlib
plots: $(VENV)/ready
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py

clean:
	rm -rf build spec
