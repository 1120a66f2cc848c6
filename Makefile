# hespix build and checks

VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv sim test pytest signoff pending clean

all: venv test

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the channel at typical, figures to the terminal
sim: venv
	signoff sim signoff/hespix.toml readout --corner tt --samples 0
	signoff sim signoff/hespix.toml noise --corner tt --samples 0
	signoff sim signoff/hespix.toml stability --corner tt --samples 0

pytest: venv
	$(PYTHON) -m pytest -q tests

# signoff on every configuration; SIGNOFF FAIL or ERROR exits non-zero
signoff: venv
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

test: pytest pending signoff

clean:
	rm -rf build spec
