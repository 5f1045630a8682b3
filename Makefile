PYTHON ?= python3
VENV := .venv
INSTALLED := $(VENV)/installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK := ihp-sg13g2

DESIGN := designs/comparator.json
CORE := $(addprefix src/indecomp/,__init__.py units.py devices.py comparator.py cli.py)
LAYOUT := $(wildcard src/indecomp/layout*.py src/indecomp/layout/*.py)

SPICE := build/spice/comparator.spice
GDS := build/gds/comparator.gds
LEF := build/lef/comparator.lef

.PHONY: all views test lef-view size

all: views
	signoff run signoff/comparator.toml

views: $(SPICE) $(GDS) $(LEF)

test: | $(INSTALLED)
	python -m pytest -q

lef-view: $(LEF)
	cp $(LEF) views/comparator.lef

# fresh tables, then the design, which is committed and so left out of all
size: | $(INSTALLED)
	python -m indecomp.cli gmid
	python -m indecomp.cli size

# python environment
# the venv sees the machine's site packages, so klayout, numpy and pandas are reused where present
$(INSTALLED): pyproject.toml
	test -x $(VENV)/bin/python || $(PYTHON) -m venv --system-site-packages $(VENV)
	python -m pip install --quiet -e '.[test]'
	touch $@

# views
$(SPICE): $(DESIGN) $(CORE) src/indecomp/netlist.py | $(INSTALLED)
	python -m indecomp.cli netlist $< -o $@

$(GDS): $(DESIGN) $(CORE) $(LAYOUT) | $(INSTALLED)
	python -m indecomp.cli layout $< -o $@

$(LEF): $(GDS) src/indecomp/lef.py src/indecomp/devices.py src/indecomp/cli.py | $(INSTALLED)
	python -m indecomp.cli lef $< -o $@ --cell comparator
