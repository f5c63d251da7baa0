# magquadclock build and checks

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/magquadclock.toml
CORNER ?= tt_25c

.PHONY: all venv tables model test loop signoff clean

all: venv tables model

# Python environment
$(VENV)/done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/done

# Sizing tables
tables: venv
	$(PYTHON) scripts/sizing_tables.py --out build/tables

# Behavioural oscillator
model: build/model/vco.osdi

include model/model.mk

# Unit tests
test: venv
	$(PYTHON) -m pytest -q

# Closed loop on transistors at one corner
loop: all
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Whole sign-off
signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
