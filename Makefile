# amethyst-sizer

SHELL := /bin/bash
PYTHON := .venv/bin/python
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

LAYOUTS := build/gds/guard_ring.gds build/gds/input_pair.gds
NETLISTS := build/netlist/input_pair.spice

.PHONY: all venv build layout netlist tables plots accuracy check signoff test clean

all: build tables check signoff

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

build/gds/input_pair.gds: layout/input_pair.py layout/guard_ring.py layout/kit.py design/input_pair.toml
	$(KLAYOUT) -zz -r $< -rd design=design/input_pair.toml -rd gds=$@

# schematics
build/netlist/input_pair.spice: generator/input_pair.py design/input_pair.toml | $(PYTHON)
	$(PYTHON) $< design/input_pair.toml $@

# gm/ID tables, one ngspice run a worker on every core
tables: build/tables/manifest.json

build/tables/manifest.json: amethyst_sizer/tables.py | $(PYTHON)
	$(PYTHON) -m amethyst_sizer.tables build/tables

plots: build/tables/manifest.json
	$(PYTHON) -m amethyst_sizer.plots build/tables build/plots

accuracy: build/tables/manifest.json
	$(PYTHON) -m amethyst_sizer.accuracy build/tables build/accuracy

# project rule checks
check: build/gds/input_pair.gds | $(PYTHON)
	$(PYTHON) checks/guard_ring.py build/gds/input_pair.gds

# sign-off; a failed run still lets the second one report
signoff: build
	@status=0; \
	signoff run signoff/aaf.toml || status=1; \
	signoff run signoff/rpair.toml || status=1; \
	exit $$status

test: build tables | $(PYTHON)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
