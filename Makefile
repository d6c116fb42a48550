# cerise-flash

SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RAMP_RUN := build/signoff/cerise_flash.sim.ramp/spec/ramp/typical
SLICE_GDS := build/slice/slice.gds
CROSSING_BENCHES := delay trip bias_settle ramp

.PHONY: all netlist layout extract layout-plot rules ramp logic flow test pytest signoff pending crossings drawn datasheet-power spectrum-plot clean

all: netlist layout

# regenerate the typed-out netlist and bench inputs
netlist:
	$(PYTHON) circuits/gen_cerise_flash.py
	$(PYTHON) benches/gen_ramp_inputs.py

# draw the slice from the sizes in circuits/
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/slice.py

# Magic's extraction of the slice, its fingers merged as the schematic writes them and
# every junction taken from its own device; signoff/slice.toml signs this netlist
# Magic writes each finger as a device of its own, which made the whole-converter
# benches 2.5 times slower than on the schematic.
extract: layout
	$(SIGNOFF) extract layout/magic_extract.toml slice
	$(PYTHON) scripts/merge_fingers.py build/extracted/slice.spice build/slice/slice_merged.spice

# the committed picture of the slice
layout-plot: layout
	$(PYTHON) layout/plot_slice.py $(SLICE_GDS) --png doc/slice_layout.png

# the project's own checks of LU.b and the wide-metal spacing on the slice
rules: layout
	$(PYTHON) layout/check_lub.py $(SLICE_GDS)
	$(PYTHON) layout/check_wide_space.py $(SLICE_GDS)

# main job: the 96-sample ramp at typical, its codes and a plot
ramp: netlist
	$(SIGNOFF) sim signoff/cerise_flash.toml ramp --corner typical
	@echo "codes, one per sample:"
	@tr '\n' ' ' < $(RAMP_RUN)/codes.txt; echo
	$(PYTHON) scripts/plot_ramp.py $(RAMP_RUN)/codes.txt --out build/ramp_typical.png

# calibration logic benches in Icarus, on the model; logs in build/logic
logic:
	$(PYTHON) tb/run_logic.py

# calibration logic through the stock OpenROAD flow and timed at slow and fast; output in build/flow
flow:
	$(PYTHON) flow/run_flow.py

# tests: measurement and rule scripts, then every sign-off configuration
test: netlist pytest rules signoff pending

pytest:
	$(PYTHON) -m pytest -v tests

# run every configuration, then fail if any failed
signoff: extract
	@failed=""; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# shortest benches at the crossings of the ranges, outside CI; logs in build/crossings
crossings: netlist
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  echo "crossings: $$bench"; \
	  $(SIGNOFF) sim crossings/crossings.toml $$bench > build/crossings/$$bench.log 2>&1; \
	  grep '^row ' build/crossings/$$bench.log || { tail -n 5 build/crossings/$$bench.log; exit 1; }; \
	done

# the converter with the drawn slice in all 31 positions, outside CI; logs in build/drawn
drawn: netlist extract
	@mkdir -p build/drawn
	@for run in "delay --corner slow" "offset --corner typical" "power --corner typical" "ramp --corner typical"; do \
	  bench=$${run%% *}; \
	  echo "drawn: $$run"; \
	  $(SIGNOFF) sim drawn/drawn.toml $$run > build/drawn/$$bench.log 2>&1; \
	  grep '^row ' build/drawn/$$bench.log || { tail -n 5 build/drawn/$$bench.log; exit 1; }; \
	done

# power of every bias code at each corner, its table and doc/power_per_code.png, outside CI
datasheet-power: netlist
	@mkdir -p build/datasheet
	@for corner in typical slow fast; do \
	  for bench in power power_sweep; do \
	    echo "datasheet-power: $$bench at $$corner"; \
	    $(SIGNOFF) sim datasheet/datasheet.toml $$bench --corner $$corner -D corner=$$corner \
	      > build/datasheet/$${bench}_$$corner.log 2>&1 || { tail -n 5 build/datasheet/$${bench}_$$corner.log; exit 1; }; \
	  done; \
	done
	$(PYTHON) scripts/power_table.py build/signoff/datasheet-*.sim.power*/spec/values.csv \
	  --png doc/power_per_code.png > build/datasheet/power_table.rst

# the model's ENOB sine at typical and its spectrum, doc/spectrum_model.png
spectrum-plot: netlist
	$(SIGNOFF) sim signoff/cerise_flash.toml model --corner typical
	$(PYTHON) scripts/plot_spectrum.py build/signoff/cerise_flash.sim.model/spec/model/typical/sine.icarus.codes \
	  --png doc/spectrum_model.png

clean:
	rm -rf build
