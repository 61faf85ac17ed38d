# Leytherm build and test entry points
PYTHON ?= python3
CONFIG := signoff/leytherm.toml

.PHONY: rate test pytest generated signoff pending layout clean

# whole circuit at the typical corner, prints the rate
rate:
	signoff sim $(CONFIG) osc --corner tt

# everything CI runs
test: pending generated pytest signoff

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# the committed trim resistor netlist must equal its generator's output
generated:
	$(PYTHON) cells/gen_trim_resistor.py
	git diff --exit-code -- cells/trim_resistor.spice

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# drawn core, for signoff/leytherm_core.toml
PYTHON_EXE ?= python3
layout:
	$(PYTHON_EXE) layout/leytherm_core.py --out build/layout/leytherm_core.gds

clean:
	rm -rf build spec
