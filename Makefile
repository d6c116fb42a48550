# cerise-flash

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RAMP_RUN := build/signoff/cerise_flash.sim.ramp/spec/ramp/typical

.PHONY: all netlist ramp test pytest signoff pending clean

all: netlist

# regenerate the typed-out netlist and bench inputs
netlist:
	$(PYTHON) circuits/gen_cerise_flash.py
	$(PYTHON) benches/gen_ramp_inputs.py

# main job: the 96-sample ramp at typical, its codes and a plot
ramp: netlist
	$(SIGNOFF) sim signoff/cerise_flash.toml ramp --corner typical
	@echo "codes, one per sample:"
	@tr '\n' ' ' < $(RAMP_RUN)/codes.txt; echo
	$(PYTHON) scripts/plot_ramp.py $(RAMP_RUN)/codes.txt --out build/ramp_typical.png

# tests: measurement scripts, then every sign-off configuration
test: netlist pytest signoff pending

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
