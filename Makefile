# Leytherm build and test entry points
PYTHON ?= python3
CONFIG := signoff/leytherm.toml

.PHONY: rate test pytest generated signoff pending clean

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

clean:
	rm -rf build spec
