# nephos-shaper

CONFIG := signoff/nephos.toml
CORNER ?= tt
FAST ?= 0
VIEW ?= extracted
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV)/bin):$(PATH)
BENCHES := pulse linearity noise baseline power csa_loop dummy_loop integrator_loop startup switches mode_change
AT := $(if $(filter 1,$(FAST)),--at fast=1)

.PHONY: venv layout layout-plot extract gmid test signoff noise-breakdown plots oppoint baseline-long crossings crossings-config spread model model-bench model-sweep datasheet-runs datasheet-plots clean $(BENCHES)

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# drawn core into build/gds, its picture into doc, its extracted netlist into build/extracted
layout: venv
	$(PYTHON) -m layout.csa_core build/gds/csa_core.gds

layout-plot: layout
	$(PYTHON) -m layout.plot build/gds/csa_core.gds doc/csa_core_layout.png

extract: layout
	signoff extract signoff/csa_pz.toml csa_core
	$(PYTHON) -m nephos.parasitics

# gm/ID tables into build/gmid
gmid: venv
	$(PYTHON) -m nephos.gmid --corner $(CORNER)

test: venv
	$(PYTHON) -m pytest tests

# one testbench at one corner, e.g. make pulse CORNER=ss_hot FAST=1
$(BENCHES): venv layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(AT)

# operating point of every charge amplifier device at CORNER, on the schematic; without
# CORNER, the folding sink's and cascode's VDS less VDSAT at the grid's extreme points
oppoint: venv
ifeq ($(origin CORNER),file)
	$(PYTHON) -m nephos.oppoint margins
else
	signoff sim $(CONFIG) oppoint --corner $(CORNER) --schematic
	grep -h '^op ' build/signoff/nephos.sim.oppoint/spec/oppoint/$(CORNER)/run.log
endif

# baseline under 200 mismatch samples at tt and ss_cold, for a tighter 3 sigma than the sign-off's 30
baseline-long: venv layout
	signoff sim $(CONFIG) baseline --corner tt,ss_cold --samples 200

# equivalent noise charge by source, into build/noise (VIEW=schematic for the drawn core's schematic)
noise-breakdown: venv extract
	$(PYTHON) -m nephos.noise_report --corner $(CORNER) $(if $(filter schematic,$(VIEW)),,--extracted)

# Verilog-A channel model, compiled into build/model
MODULES := csa_pz integrator
model: $(MODULES:%=build/model/%.osdi)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# model testbench at one corner: block runs, fits, model against transistors
model-bench: venv layout
	signoff sim $(CONFIG) model --corner $(CORNER) $(AT)

# 64-charge model sweep at one corner, its table and plot into build/model. A missed
# row still leaves the sweep to tabulate, and a failed run leaves no table, which fails.
model-sweep: venv layout
	-signoff sim $(CONFIG) model --corner $(CORNER) $(AT)
	$(PYTHON) -m nephos.model_sweep --corner $(CORNER) $(if $(filter 1,$(FAST)),--fast)

# datasheet runs at tt and ss_hot (benches/datasheet.toml), then start-up and power at tt
DATASHEET_BENCHES := enc_cdet recovery leakage range
datasheet-runs: venv layout
	for bench in $(DATASHEET_BENCHES); do signoff sim benches/datasheet.toml $$bench --corner tt,ss_hot -j 2 || exit 1; done
	signoff sim benches/datasheet.toml enc_cdet --corner tt,ss_hot --at fast=1 -j 2 --out build/signoff/datasheet.sim.enc_cdet_fast
	signoff sim $(CONFIG) startup --corner tt
	signoff sim $(CONFIG) power --corner tt
	$(PYTHON) -m nephos.datasheet table --output build/datasheet/figures.md

# datasheet plots into doc: ENC against capacitance in both modes, noise by source, model linearity at tt
datasheet-plots: venv
	$(MAKE) noise-breakdown CORNER=ss_hot
	$(PYTHON) -m nephos.datasheet enc_plot --fast-runs build/signoff/datasheet.sim.enc_cdet_fast/spec/enc_cdet
	$(PYTHON) -m nephos.datasheet noise_plot
	$(PYTHON) -m nephos.model_sweep --corner tt --plot doc/model_linearity.png

# every configuration in signoff/, all of them run before the result is taken
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: venv layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# grid testbenches at every point, into doc/crossings.rst (VIEW=schematic or extracted)
crossings: venv layout
	$(PYTHON) -m nephos.crossings $(if $(filter schematic,$(VIEW)),--schematic)

# grid configuration only, benches/crossings.toml
crossings-config: venv
	$(PYTHON) -m nephos.crossings --config-only

# peaking-time spread by term, at the ends of the grid and the points beside them
spread: venv layout
	$(PYTHON) -m nephos.spread

# datasheet plots from the last sign-off run, into doc
plots: venv
	$(PYTHON) -m nephos.plots

clean:
	rm -rf build spec
