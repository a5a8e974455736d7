PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RESULTS := signoff/texwur.toml:build/signoff/texwur/spec/values.csv signoff/lna.toml:build/signoff/lna/spec/values.csv

.PHONY: setup layout rx test pytest signoff pending readme mutants crossings

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the main job: the receiver chain at tt, both LO frequencies, no mismatch
rx:
	signoff sim signoff/texwur.toml rx --corner tt --samples 0 --at flo=433e6,868e6
	@$(PYTHON) -m texwur.results table signoff/texwur.toml:build/signoff/texwur.sim.rx/spec/values.csv

test: pytest pending layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: layout
	$(MAKE) -f crossings/Makefile crossings-lo crossings-chain

# README results table, from the values of the last signoff run
readme:
	$(PYTHON) -m texwur.results readme $(RESULTS)

# breaks of the measurement code that the tests must catch
mutants:
	$(PYTHON) tests/mutants.py

# the drawn lna: Magic writes build/layout/lna.gds and the cells' .mag files, then
# extracts it with parallel devices merged into build/layout/lna_merged.spice
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/lna.tcl < /dev/null > magic.log 2>&1
	@test -s build/layout/lna.gds || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON) layout/extract.py build/layout/lna.gds spice/lna.spice build/layout/lna_merged.spice
