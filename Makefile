# nephos-shaper

CONFIG := signoff/nephos.toml
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV)/bin):$(PATH)
BENCHES := pulse linearity noise baseline power csa_loop dummy_loop integrator_loop startup

.PHONY: venv gmid test signoff noise-breakdown plots oppoint clean $(BENCHES)

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# gm/ID tables into build/gmid
gmid: venv
	$(PYTHON) -m nephos.gmid --corner $(CORNER)

test: venv
	$(PYTHON) -m pytest -q tests

# one testbench at one corner, e.g. make pulse CORNER=ss_hot
$(BENCHES): venv
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# operating point of every charge amplifier device, on the schematic
oppoint: venv
	signoff sim $(CONFIG) oppoint --corner $(CORNER) --schematic
	grep -h '^op ' build/signoff/nephos.sim.oppoint/spec/oppoint/$(CORNER)/run.log

# equivalent noise charge by source, into build/noise
noise-breakdown: venv
	$(PYTHON) -m nephos.noise_report --corner $(CORNER)

signoff: venv
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# datasheet plots from the last sign-off run, into doc
plots: venv
	$(PYTHON) -m nephos.plots

clean:
	rm -rf build spec
