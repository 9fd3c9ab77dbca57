CONFIG := signoff/silk_turn.toml
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BUILD := build

.PHONY: all rtl layout demo test pytest signoff lock datasheet area logic-flow gate-dc cputime dc-mismatch crossings dc-crossings schematic-rows tgate-sweep comparator-bench power-split design-benches noise-record clean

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
# the configuration simulates the drawn blocks from their GDS
demo: rtl layout
	signoff sim $(CONFIG) adc_dc --corner tt --out $(BUILD)/demo
	grep '^input' $(BUILD)/demo/spec/adc_dc/tt/post.log

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each to its own verdict
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, each into its own log, which is
# printed whole once all have ended.
signoff: rtl layout
	mkdir -p $(BUILD)/logs
	runs=; for config in $(CONFIGS); do signoff run $$config > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & runs="$$runs $$!"; done; \
	status=0; for run in $$runs; do wait $$run || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/logs/$$(basename $$config .toml).log; echo; done; exit $$status

lock:
	signoff lock

# AREA
# device area of every block, and the estimate for the blocks not yet drawn
area:
	$(PYTHON) -m silk_turn.area

# DATASHEET PLOTS
# from the tables of the last `signoff run signoff/silk_turn.toml` (make signoff);
# MODEL_SPEC names another run of the model bench, if one is wanted
MODEL_SPEC ?= $(BUILD)/signoff/silk_turn/spec
datasheet: layout
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) -m silk_turn.datasheet_plots --spec $(BUILD)/signoff/silk_turn/spec --model-spec $(MODEL_SPEC) --out doc
	$(LAYOUT_PYTHON) layout/render_png.py $(BUILD)/layout/residue_amp.gds residue_amp doc/residue_amp_layout.png --width 500
	$(LAYOUT_PYTHON) layout/render_png.py $(BUILD)/layout/cap_array.gds cap_array doc/cap_array_layout.png --width 1000

# RUNS OUTSIDE CI
# CONTROLLER ON SKY130_FD_SC_HD
FLOW_NETLIST := $(BUILD)/logic_flow/orfs/results/sky130hd/adc_ctrl/base/6_final.v

logic-flow:
	$(PYTHON) -m silk_turn.logic_flow --out $(BUILD)/logic_flow

$(FLOW_NETLIST): rtl/adc_ctrl.sv flow/adc_ctrl/config.mk flow/adc_ctrl/constraint.sdc
	$(PYTHON) -m silk_turn.logic_flow --out $(BUILD)/logic_flow

# adc_dc at tt with the routed netlist in d_cosim in place of the RTL
gate-dc: layout $(FLOW_NETLIST)
	$(PYTHON) -m silk_turn.gate_dc --netlist $(FLOW_NETLIST) --out $(BUILD)/gate_dc
	signoff sim $(BUILD)/gate_dc/gate.toml adc_dc --corner tt --out $(BUILD)/gate_dc/sim
	grep '^input' $(BUILD)/gate_dc/sim/spec/adc_dc/tt/post.log

cputime: rtl
	/usr/bin/time -f "adc_dc at tt: user %U s, elapsed %e s" signoff sim $(CONFIG) adc_dc --corner tt --out $(BUILD)/cputime

dc-mismatch: rtl layout
	status=0; for corner in tt slow_cold fast_hot; do signoff sim $(CONFIG) adc_dc --corner $$corner --samples 4 --out $(BUILD)/dc-mismatch/$$corner || status=1; done; exit $$status

# the README's schematic column, with the drawn blocks on their schematics
schematic-rows: rtl layout
	signoff sim $(CONFIG) amp_loop cm_loop mdac_step bias_startup bias_loop boot_stress --schematic --out $(BUILD)/schematic

crossings: rtl layout
	signoff sim sweeps/crossings.toml amp_loop cm_loop mdac_step mdac_offset bias_startup bias_loop comparator boot_ron boot_stress phase_order --out $(BUILD)/crossings

# amp_loop and adc_dc at the twelve crossings of process, supply and temperature
dc-crossings: rtl layout
	signoff sim sweeps/dc_crossings.toml amp_loop --out $(BUILD)/dc_crossings_amp
	signoff sim sweeps/dc_crossings.toml adc_dc --out $(BUILD)/dc_crossings

tgate-sweep:
	signoff sim $(CONFIG) tgate_ron --corner slow_cold
	signoff sim $(CONFIG) tgate_ron --corner tt

comparator-bench:
	status=0; for corner in tt slow_cold fast_hot; do signoff sim $(CONFIG) comparator --corner $$corner --samples 20 --out $(BUILD)/comparator/$$corner || status=1; done; exit $$status

# the datasheet's power by block, typical corner
power-split: rtl layout
	signoff sim $(CONFIG) power_split --corner tt --out $(BUILD)/power_split

design-benches:
	signoff sim $(CONFIG) tgate_ron boot_ron phase_order comparator --out $(BUILD)/design

# the residue amplifier's output noise by device group and its first stage's
# operating point, on the schematic
noise-record:
	$(PYTHON) -m silk_turn.noise_record --config sweeps/noise_record.toml --corner tt slow_cold fast_hot --out $(BUILD)/noise_record

clean:
	rm -rf $(BUILD)
