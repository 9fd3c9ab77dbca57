CONFIG := signoff/silk_turn.toml
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BUILD := build

.PHONY: all rtl layout demo test pytest signoff lock cputime dc-mismatch crossings schematic-rows tgate-sweep comparator-bench design-benches clean

all: rtl layout

# CONTROLLER IMAGE FOR D_COSIM
rtl: $(BUILD)/rtl/adc_ctrl.vvp

$(BUILD)/rtl/adc_ctrl.vvp: benches/adc_ctrl_cosim.sv rtl/adc_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# DRAWN CORE
# One klayout.db script per drawn block, writing GDS into build/
DRAWN := $(basename $(notdir $(wildcard layout/[a-z]*_layout.py)))
layout: $(patsubst %_layout,$(BUILD)/layout/%.gds,$(DRAWN))

$(BUILD)/layout/%.gds: layout/%_layout.py
	mkdir -p $(dir $@)
	$(LAYOUT_PYTHON) $< $@

# TYPICAL CONVERSION
demo: rtl
	signoff sim $(CONFIG) adc_dc --corner tt --out $(BUILD)/demo
	grep '^input' $(BUILD)/demo/spec/adc_dc/tt/post.log

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each to its own verdict
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

lock:
	signoff lock

# RUNS OUTSIDE CI
cputime: rtl
	/usr/bin/time -f "adc_dc at tt: user %U s, elapsed %e s" signoff sim $(CONFIG) adc_dc --corner tt --out $(BUILD)/cputime

dc-mismatch: rtl layout
	status=0; for corner in tt slow_cold fast_hot; do signoff sim $(CONFIG) adc_dc --corner $$corner --samples 4 --out $(BUILD)/dc-mismatch/$$corner || status=1; done; exit $$status

# the README's schematic column, with the drawn blocks on their schematics
schematic-rows: rtl layout
	signoff sim $(CONFIG) amp_loop cm_loop mdac_step bias_startup bias_loop boot_stress --schematic --out $(BUILD)/schematic

crossings: rtl layout
	signoff sim sweeps/crossings.toml amp_loop cm_loop mdac_step mdac_offset bias_startup bias_loop comparator boot_ron boot_stress phase_order --out $(BUILD)/crossings

tgate-sweep:
	signoff sim $(CONFIG) tgate_ron --corner slow_cold
	signoff sim $(CONFIG) tgate_ron --corner tt

comparator-bench:
	status=0; for corner in tt slow_cold fast_hot; do signoff sim $(CONFIG) comparator --corner $$corner --samples 20 --out $(BUILD)/comparator/$$corner || status=1; done; exit $$status

design-benches:
	signoff sim $(CONFIG) tgate_ron boot_ron phase_order comparator --out $(BUILD)/design

clean:
	rm -rf $(BUILD)
