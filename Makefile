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

# the NMOS-buffer point, checked beside the signed-off design
NMOS_DESIGN := designs/comparator_nmos_buffer.json
NMOS_SPICE := build/nmos_buffer/spice/comparator.spice
NMOS_GDS := build/nmos_buffer/gds/comparator.gds
NMOS_LEF := build/nmos_buffer/lef/comparator.lef

.PHONY: all views nmos-buffer-views test lef-view size search crossings FORCE

all: views
	signoff run signoff/comparator.toml

views: $(SPICE) $(GDS) $(LEF)

test: | $(INSTALLED)
	python -m pytest -q

lef-view: $(LEF)
	cp $(LEF) views/comparator.lef

# fresh tables, then the loop from the committed design, which is committed and so left out of all
size: | $(INSTALLED)
	python -m indecomp.cli gmid
	python -m indecomp.cli size

# fresh tables, the global search over every size and both buffer forms, and its refinement, outside CI. The global
# run's second start is the design of commit 9962539, which the recorded run named as designs/comparator.json
SEARCH_WORKERS ?= 7
search: | $(INSTALLED)
	python -m indecomp.cli gmid
	python -m indecomp.cli size --start designs/comparator_nmos_buffer.json --start tests/cases/comparator_before_search.json \
		--span 0 --evaluations 504 --population 24 --seed 15 --pooled 0 --workers $(SEARCH_WORKERS) --work build/search
	python -m indecomp.cli size --start designs/comparator_nmos_buffer.json --refine build/search/points.jsonl \
		--span 0.15 --evaluations 144 --population 12 --seed 16 --model-limit 8.3 --pooled 6 --workers $(SEARCH_WORKERS) \
		--work build/search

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

nmos-buffer-views: $(NMOS_SPICE) $(NMOS_GDS) $(NMOS_LEF)

$(NMOS_SPICE): $(NMOS_DESIGN) $(CORE) src/indecomp/netlist.py | $(INSTALLED)
	python -m indecomp.cli netlist $< -o $@

$(NMOS_GDS): $(NMOS_DESIGN) $(CORE) $(LAYOUT) | $(INSTALLED)
	python -m indecomp.cli layout $< -o $@

$(NMOS_LEF): $(NMOS_GDS) src/indecomp/lef.py src/indecomp/devices.py src/indecomp/cli.py | $(INSTALLED)
	python -m indecomp.cli lef $< -o $@ --cell comparator

# crossings outside the specification's corners, each run on one thread of CORES
# make -j4 crossings CORES=4-7 runs four at a time
CORES ?= 6
CROSSING_CORNERS := sf_0c sf_85c fs_0c fs_85c
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(corner)-delay-0.5 $(corner)-delay-0.85 $(corner)-supply-0.85)
CROSSING_LOGS := $(CROSSING_RUNS:%=build/crossings/%.log)

crossings: $(CROSSING_LOGS) | $(INSTALLED)
	python -m indecomp.cli crossings $(CROSSING_LOGS) -o build/crossings/table.md

# od is pinned on the delay runs to the corners' value so that the stretch rows at 10 mV add no run of their own.
# signoff sim exits 1 on a missed row, which the table reports, so only its log is kept here.
crossing = $(word $(1),$(subst -, ,$*))
build/crossings/%.log: $(SPICE) $(GDS) $(LEF) signoff/crossings.toml FORCE
	@mkdir -p $(@D)
	OMP_NUM_THREADS=1 taskset -c $(CORES) signoff sim signoff/crossings.toml $(call crossing,2) \
		--corner $(call crossing,1) --at vref=$(call crossing,3) $(if $(filter delay,$(call crossing,2)),--at od=0.02) \
		--samples 0 -j 1 --out build/crossings/$* > $@ 2>&1 || true

FORCE:
