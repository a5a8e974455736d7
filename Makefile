CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)

# Every target runs in the project's virtual environment, so the benches'
# posts (python3 -m ...) find NumPy however the system's python3 is managed.
VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)

.PHONY: setup layout layout-plots rx test pytest signoff $(SIGNOFF_RUNS) pending readme mutants crossings datasheet plots results

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the main job: the receiver chain at tt, 27 C, both LO frequencies, no mismatch
# (temp=27 keeps the slow, hot S11 row's 85 C run out of it)
rx: layout
	signoff sim signoff/texwur.toml rx --corner tt --samples 0 --at flo=433e6,868e6 --at temp=27 -j 2
	@$(PYTHON) -m texwur.results table signoff/texwur.toml:build/signoff/texwur.sim.rx/spec/values.csv

# pytest and the configurations run side by side, each printing its output
# when it ends. The chain configuration alone keeps few cores busy through its
# long runs (nf, the model bench and its fault).
test: pending layout
	$(MAKE) --no-print-directory -j $(words pytest $(SIGNOFF_RUNS)) --output-sync=target pytest $(SIGNOFF_RUNS)

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

signoff: layout
	$(MAKE) --no-print-directory -j $(words $(SIGNOFF_RUNS)) --output-sync=target $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	signoff run signoff/$*.toml

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: layout
	$(MAKE) -f crossings/Makefile crossings-lo crossings-chain

# doc/results.csv from the last signoff run and the crossing runs, then the README's table from it
# the lo_clock runs judge no row, so their values files are empty
CROSSING_VALUES := $(foreach v,$(wildcard build/crossings/runs/*/spec/values.csv),$(if $(findstring lo_clock_,$(v)),,$(v)))
RESULTS_RUN ?= signoff run at $(shell git rev-parse --short HEAD)
CROSSINGS_RUN ?= make crossings at $(shell git rev-parse --short HEAD)

results:
	$(PYTHON) -m texwur.results summary doc/results.csv \
	  signoff/texwur.toml:build/signoff/texwur/spec/values.csv:"$(RESULTS_RUN)" \
	  signoff/lna.toml:build/signoff/lna/spec/values.csv:"$(RESULTS_RUN)" \
	  --crossings $(foreach v,$(CROSSING_VALUES),$(if $(findstring front_,$(v)),crossings/lna.toml,crossings/texwur.toml):$(v):"$(CROSSINGS_RUN)")

readme:
	$(PYTHON) -m texwur.results readme doc/results.csv

# breaks of the measurement code that the tests must catch
mutants:
	$(PYTHON) tests/mutants.py

# LAYOUT
# Each drawn leaf: Magic runs layout/NAME.tcl in build/layout/NAME/ and writes
# build/layout/NAME.gds, which is extracted with parallel devices merged into
# build/layout/NAME_merged.spice.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := $(filter-out library,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))

layout: $(LEAVES:%=layout-%)

# extract.py needs no package, so a fault's copy of the project can run it without the venv
layout-%:
	rm -rf build/layout/$* build/layout/$*.gds build/layout/$*_merged.spice build/layout/$*_merged.run
	mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl < /dev/null > magic.log 2>&1
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; exit 1; }
	cp build/layout/$*/$*.gds build/layout/$*.gds
	python3 layout/extract.py build/layout/$*.gds spice/$*.spice build/layout/$*_merged.spice

# Pictures of the drawn leaves for the docs (doc/NAME-layout.png). KLayout's own Python
# renders each GDS without its texts, and the venv's Matplotlib names the blocks and pins.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_LABEL ?= make layout at $(shell git rev-parse --short HEAD)

layout-plots: layout
	@mkdir -p build/layout/plots
	@for leaf in $(LEAVES); do \
	  echo "layout/plot.py $$leaf"; \
	  $(KLAYOUT_PYTHON) layout/plot.py render build/layout/$$leaf.gds build/layout/plots/$$leaf || exit 1; \
	  $(PYTHON) layout/plot.py annotate build/layout/plots/$$leaf doc/$$leaf-layout.png "$(LAYOUT_LABEL)" || exit 1; \
	done

# DATASHEET
# The curves' runs at tt and the interface bench at every corner, outside CI, then the
# plots and the tables of doc/tables/ from them and from the last signoff run.
DATASHEET_OUT := build/datasheet
DATASHEET_LABEL ?= make datasheet at $(shell git rev-parse --short HEAD)
SIGNOFF_LABEL ?= signoff run at $(shell git rev-parse --short HEAD)

datasheet: layout
	@mkdir -p $(DATASHEET_OUT)
	signoff sim datasheet/texwur.toml sweep --corner tt --samples 0 -j 2 --at flo=433e6 --out $(DATASHEET_OUT)/sweep_433e6
	signoff sim datasheet/texwur.toml sweep --corner tt --samples 0 -j 2 --at flo=868e6 --out $(DATASHEET_OUT)/sweep_868e6
	signoff sim signoff/texwur.toml model --corner tt --samples 0 --at flo=433e6 --out $(DATASHEET_OUT)/model_433e6
	signoff sim signoff/texwur.toml model --corner tt --samples 0 --at flo=868e6 --out $(DATASHEET_OUT)/model_868e6
	signoff sim signoff/texwur.toml wake --corner tt --samples 0 --at flo=868e6 --out $(DATASHEET_OUT)/wake_868e6
	signoff sim datasheet/texwur.toml supply --corner tt --samples 0 --at flo=868e6 --out $(DATASHEET_OUT)/supply_868e6
	signoff sim datasheet/texwur.toml compression --corner tt --samples 0 -j 3 \
	  --at flo=868e6 --at level=3.56e-3,11.2e-3,20e-3,28.2e-3,39.9e-3,56.4e-3,70.9e-3,100e-3,141e-3 --out $(DATASHEET_OUT)/compression_868e6
	signoff sim datasheet/texwur.toml interface --corner tt,ss,ff --samples 0 -j 2 --at flo=868e6 \
	  --out $(DATASHEET_OUT)/interface_868e6

plots:
	$(PYTHON) -m texwur.plots $(DATASHEET_OUT) build/signoff/texwur doc "$(DATASHEET_LABEL)" "$(SIGNOFF_LABEL)"
