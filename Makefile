# hespix build and checks

VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(abspath $(VENV))/bin:$(PATH)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := pixel colamp colsrc

.PHONY: all venv sim layout hvi-spacing test pytest signoff pending datasheet clean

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

# Each block is drawn afresh in a folder of its own, since Magic reloads old .mag files of the same name.
layout:
	@for cell in $(LAYOUTS); do \
		rm -rf build/layout/$$cell build/layout/$$cell.gds && mkdir -p build/layout/$$cell || exit 1; \
		(cd build/layout/$$cell && $(MAGIC) ../../../layout/$$cell.tcl </dev/null >magic.log 2>&1); \
		mv build/layout/$$cell/$$cell.gds build/layout/$$cell.gds || { tail -20 build/layout/$$cell/magic.log; exit 1; }; \
	done

# the kit's rule hvdifftap.23 on each drawn block, which signoff's KLayout deck does not hold
hvi-spacing: layout
	@for cell in $(LAYOUTS); do \
		klayout -b -rd input=$(abspath build/layout/$$cell.gds) -rd report=$(abspath build/layout/$$cell.hvi.lyrdb) \
			-r layout/hvi_spacing.drc || exit 1; \
	done

pytest: venv
	$(PYTHON) -m pytest -q tests

# signoff on every configuration; SIGNOFF FAIL or ERROR exits non-zero
signoff: venv layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

# datasheet plots in doc/, redrawn from the last sign-off run of the channel
datasheet: venv
	$(PYTHON) doc/datasheet_plots.py build/signoff/hespix --out doc

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

test: pytest pending hvi-spacing signoff

clean:
	rm -rf build spec
