# amethyst-sizer

SHELL := /bin/bash
PYTHON := .venv/bin/python
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

LAYOUTS := build/gds/guard_ring.gds build/gds/input_pair.gds build/gds/rpair.gds
NETLISTS := build/netlist/aaf.spice build/netlist/input_pair.spice build/netlist/rpair.spice
HDL21_PYTHON := .venv-hdl21/bin/python

.PHONY: all venv build layout netlist tables passives junctions sizing predictions plots accuracy check op agreement histograms signoff test clean

all: tables sizing build check op agreement signoff

# Python packages of pyproject.toml
venv: $(PYTHON)

$(PYTHON):
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .

build: layout netlist

layout: $(LAYOUTS)

netlist: $(NETLISTS)

# layouts
build/gds/guard_ring.gds: layout/guard_ring.py layout/kit.py
	$(KLAYOUT) -zz -r $< -rd gds=$@

build/gds/input_pair.gds: layout/input_pair.py layout/guard_ring.py layout/kit.py generator/input_pair.py design/input_pair.toml build/sizing/aaf.json
	$(KLAYOUT) -zz -r $< -rd design=design/input_pair.toml -rd gds=$@

build/gds/rpair.gds: layout/rpair.py layout/guard_ring.py layout/kit.py generator/rpair.py build/sizing/rpair.json
	$(KLAYOUT) -zz -r $< -rd sizing=build/sizing/rpair.json -rd gds=$@

# schematics; Hdl21 and ihp-hdl21 get a venv of their own, and where they cannot be installed the venv is
# removed and the plain writer gives the same netlist
$(HDL21_PYTHON):
	python3 -m venv .venv-hdl21 && .venv-hdl21/bin/pip install --quiet hdl21==7.0.0 ihp-hdl21==7.0.0 \
		|| { rm -rf .venv-hdl21; echo "netlist: Hdl21 cannot be installed, so generator/aaf_plain.py writes the filter" >&2; }

build/netlist/aaf.spice: generator/aaf.py generator/aaf_plain.py build/sizing/aaf.json | $(PYTHON) $(HDL21_PYTHON)
	if [ -x $(HDL21_PYTHON) ]; then \
		$(HDL21_PYTHON) generator/aaf.py build/sizing/aaf.json $@; \
	else \
		$(PYTHON) generator/aaf_plain.py build/sizing/aaf.json $@; \
	fi

build/netlist/input_pair.spice: generator/input_pair.py design/input_pair.toml build/sizing/aaf.json | $(PYTHON)
	$(PYTHON) $< design/input_pair.toml $@

build/netlist/rpair.spice: generator/rpair.py build/sizing/rpair.json | $(PYTHON)
	$(PYTHON) $< build/sizing/rpair.json $@

# gm/ID tables, one ngspice run a worker on every core
tables: build/tables/manifest.json

build/tables/manifest.json: amethyst_sizer/tables.py | $(PYTHON)
	$(PYTHON) -m amethyst_sizer.tables build/tables

# kit rppd and cap_cmim, measured at each corner and temperature
passives: build/passives/passives.json

build/passives/passives.json: amethyst_sizer/passives.py amethyst_sizer/tables.py | $(PYTHON)
	$(PYTHON) -m amethyst_sizer.passives build/passives

# drain junction capacitance of sg13_hv_nmos and sg13_hv_pmos at each corner and temperature
junctions: build/junctions/junctions.json

build/junctions/junctions.json: amethyst_sizer/junctions.py amethyst_sizer/tables.py | $(PYTHON)
	$(PYTHON) -m amethyst_sizer.junctions build/junctions

# worst-case sizing of the filter, one worker a core, and the resistor pair from a Monte Carlo of the kit's mismatch
sizing: build/sizing/aaf.json build/sizing/rpair.json

SIZER := amethyst_sizer/sizer.py amethyst_sizer/measure.py amethyst_sizer/design_input.py amethyst_sizer/search.py amethyst_sizer/evaluation.py amethyst_sizer/report.py amethyst_sizer/predictions.py amethyst_sizer/model.py amethyst_sizer/equations.py amethyst_sizer/lookup.py
KIT_FIGURES := build/tables/manifest.json build/passives/passives.json build/junctions/junctions.json

build/sizing/aaf.json: $(SIZER) design/aaf.toml signoff/aaf.limits.toml $(KIT_FIGURES) | $(PYTHON)
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m amethyst_sizer.sizer design/aaf.toml --output build/sizing

# predictions over the grid and at the agreement points of the sizing that build/sizing/aaf.json holds now; this never
# sizes again, even where the sizer's sources are newer, so a hand-edited sizing is predicted as it stands
predictions: | $(PYTHON)
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m amethyst_sizer.predictions build/sizing/aaf.json

build/sizing/rpair.json: amethyst_sizer/pair.py amethyst_sizer/measure.py amethyst_sizer/passives.py amethyst_sizer/tables.py design/rpair.toml signoff/rpair.limits.toml build/passives/passives.json | $(PYTHON)
	$(PYTHON) -m amethyst_sizer.pair design/rpair.toml --passives build/passives --output build/sizing

plots: build/tables/manifest.json
	$(PYTHON) -m amethyst_sizer.plots build/tables build/plots

accuracy: build/tables/manifest.json
	$(PYTHON) -m amethyst_sizer.accuracy build/tables build/accuracy

# operating point of the filter schematic over the corners, one ngspice run a worker on every core; phony,
# because the bench writes its report even when it fails
op: build/netlist/aaf.spice build/sizing/aaf.json | $(PYTHON)
	$(PYTHON) benches/op.py build/netlist/aaf.spice build/sizing/aaf.json build/op

# sizer predictions against the schematic at the agreement points, one ngspice run a worker on every core; phony,
# because the run writes its report even when it fails, and without the netlist and sizing as prerequisites, so that
# make predictions agreement never sizes again; make sizing netlist first
agreement: | $(PYTHON)
	$(PYTHON) -m amethyst_sizer.agreement build/netlist/aaf.spice build/sizing/aaf_points.json signoff/pending build/agreement

# histograms of the Monte Carlo samples of the last sign-off run, for the datasheet
histograms: | $(PYTHON)
	$(PYTHON) benches/mc_histograms.py build/signoff/aaf/spec build/mc

# project rule checks
check: build/gds/input_pair.gds build/gds/rpair.gds | $(PYTHON)
	$(PYTHON) checks/guard_ring.py build/gds/input_pair.gds
	$(PYTHON) checks/guard_ring.py build/gds/rpair.gds

# sign-off; a failed run still lets the second one report
signoff: build
	@status=0; \
	signoff run signoff/aaf.toml || status=1; \
	signoff run signoff/rpair.toml || status=1; \
	$(MAKE) histograms || status=1; \
	exit $$status

test: tables sizing build | $(PYTHON)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
