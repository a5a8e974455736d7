PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup rx test pytest signoff pending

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
