# amethyst-sizer

SHELL := /bin/bash
PYTHON := .venv/bin/python
KLAYOUT ?= klayout
# The kit's PCell library writes and deletes a file of fixed name in TMPDIR as it loads, so KLayout runs that
# start together under make -j would break each other; each run gets a folder of its own.
DRAW = tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -zz -r
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

OTA_CELLS := nmos_load_pair nmos_stage_pair pmos_load_pair mirror_bank trim_logic startup resistor_bank capacitor_bank
FILTER_CELLS := input_pair $(OTA_CELLS)
CHECKED := input_pair rpair $(OTA_CELLS) aaf
LAYOUTS := build/gds/guard_ring.gds build/gds/input_pair.gds build/gds/rpair.gds $(OTA_CELLS:%=build/gds/%.gds) \
	build/gds/aaf.gds
NETLISTS := build/netlist/aaf.spice build/netlist/input_pair.spice build/netlist/rpair.spice \
	$(OTA_CELLS:%=build/netlist/%.spice)
PICTURES := doc/nmos_stage_pair.png doc/mirror_bank.png doc/aaf.png
HDL21_PYTHON := .venv-hdl21/bin/python

.PHONY: all venv build layout netlist pictures tables passives junctions sizing predictions plots accuracy check op agreement histograms signoff test clean

all: tables sizing build check op agreement signoff

# Python packages of pyproject.toml
venv: $(PYTHON)

$(PYTHON):
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'

build: layout netlist

layout: $(LAYOUTS)

netlist: $(NETLISTS)

# layouts
build/gds/guard_ring.gds: layout/guard_ring.py layout/kit.py
	$(DRAW) $< -rd gds=$@; status=$$?; rm -rf $$tmp; exit $$status

build/gds/input_pair.gds: layout/input_pair.py layout/pair.py layout/guard_ring.py layout/kit.py generator/input_pair.py design/input_pair.toml build/sizing/aaf.json
	$(DRAW) $< -rd design=design/input_pair.toml -rd gds=$@; status=$$?; rm -rf $$tmp; exit $$status

build/gds/rpair.gds: layout/rpair.py layout/guard_ring.py layout/kit.py generator/rpair.py build/sizing/rpair.json
	$(DRAW) $< -rd sizing=build/sizing/rpair.json -rd gds=$@; status=$$?; rm -rf $$tmp; exit $$status

# the filter's device cells, each drawn from the sizing, the pairs through one pair module
$(OTA_CELLS:%=build/gds/%.gds): build/gds/%.gds: layout/%.py layout/pair.py layout/small_devices.py layout/guard_ring.py \
		layout/kit.py generator/cells.py generator/aaf_plain.py build/sizing/aaf.json
	$(DRAW) $< -rd sizing=build/sizing/aaf.json -rd gds=$@; status=$$?; rm -rf $$tmp; exit $$status

# the filter's top cell, placed and routed from the cells as drawn
build/gds/aaf.gds: layout/aaf.py layout/kit.py $(FILTER_CELLS:%=build/gds/%.gds)
	$(DRAW) $< -rd cells=build/gds -rd gds=$@; status=$$?; rm -rf $$tmp; exit $$status

# pictures of one pair, of the mirror bank and of the floorplan, with the kit's layer colours
pictures: $(PICTURES)

doc/aaf.png: build/gds/aaf.gds layout/picture.py
	$(DRAW) layout/picture.py -rd gds=$< -rd png=$@ -rd depth=1; status=$$?; rm -rf $$tmp; exit $$status

doc/%.png: build/gds/%.gds layout/picture.py
	$(DRAW) layout/picture.py -rd gds=$< -rd png=$@; status=$$?; rm -rf $$tmp; exit $$status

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

$(OTA_CELLS:%=build/netlist/%.spice): build/netlist/%.spice: generator/cells.py generator/aaf_plain.py \
		build/sizing/aaf.json | $(PYTHON)
	$(PYTHON) generator/cells.py $* build/sizing/aaf.json $@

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

# extracted wiring capacitance of the filter against the [wiring] budget; phony and without the netlist as a
# prerequisite, so that it judges the last sign-off run and never starts one
.PHONY: wiring
wiring: | $(PYTHON)
	$(PYTHON) -m amethyst_sizer.wiring build/signoff/aaf/netlists/aaf.spice design/aaf.toml build/layout

# predictions of the sizing as it stands with the extracted wiring of make wiring in place of the budget, and their
# worst figures against the worst layout figures of the last sign-off run; phony and without prerequisites, so that
# neither sizes again nor starts a sign-off run
.PHONY: predictions-extracted extracted-agreement
predictions-extracted: | $(PYTHON)
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m amethyst_sizer.predictions build/sizing/aaf.json \
		--wiring build/layout/wiring.json

extracted-agreement: | $(PYTHON)
	$(PYTHON) -m amethyst_sizer.extracted build/signoff/aaf/spec/values.csv build/sizing/aaf_extracted.json \
		signoff/pending build/layout

# loop margins of the reduced extracted filter against the unreduced one, at the worst pm_dm and pm_cm point of
# each corner of the last sign-off run; phony and without prerequisites, so that it never starts a sign-off run
.PHONY: reduction
reduction:
	$(PYTHON) benches/reduction.py build/signoff/aaf/spec/values.csv build/signoff/aaf/spec/loop \
		build/signoff/aaf/netlists/aaf.spice build/layout

# project rule checks
check: $(CHECKED:%=build/gds/%.gds) | $(PYTHON)
	@status=0; for cell in $(CHECKED); do \
		echo "guard_ring: $$cell"; $(PYTHON) checks/guard_ring.py build/gds/$$cell.gds || status=1; \
	done; exit $$status

# sign-off; a failed run still lets the second one report
signoff: build
	@status=0; \
	signoff run signoff/aaf.toml || status=1; \
	signoff run signoff/rpair.toml || status=1; \
	$(MAKE) histograms || status=1; \
	exit $$status

# the tests on one pytest worker a core, each with one numpy thread, and a worker that runs out of tests takes
# half of the longest queue
test: tables sizing build | $(PYTHON)
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q -n auto --dist worksteal tests

clean:
	rm -rf build
