PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup rx test pytest signoff pending layout

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the main job: the receiver chain at tt, both LO frequencies
rx:
	signoff sim signoff/texwur.toml rx --corner tt

test: pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the drawn lna: Magic writes build/layout/lna.gds and the cells' .mag files
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/lna.tcl < /dev/null > magic.log 2>&1
	@test -s build/layout/lna.gds || { tail -20 build/layout/magic.log; exit 1; }
