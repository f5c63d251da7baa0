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
model: build/model/vco.osdi build/model/vco_bands.osdi

include model/model.mk

# Unit tests
test: venv
	$(PYTHON) -m pytest -q

# Control logic: lint, Icarus compile and synthesis
RTL := rtl/mqc_registers.sv rtl/mqc_sequencer.sv rtl/mqc_band_search.sv rtl/mqc_pump_trim.sv \
       rtl/mqc_count_window.sv rtl/mqc_lock_detect.sv rtl/mqc_skew_loop.sv rtl/mqc_logic.sv

.PHONY: rtl logic

rtl:
	mkdir -p build/rtl
	verilator --lint-only -Wall --top-module mqc_logic rtl/lint.vlt $(RTL)
	iverilog -g2012 -o build/rtl/mqc_logic.vvp $(RTL)
	yosys -q -e '.' -l build/rtl/synth.log \
	    -p 'read_slang $(RTL) --top mqc_logic; synth -top mqc_logic; select -assert-none t:$$_DLATCH* t:$$dlatch*; check -assert; stat'
	! grep -E '^Warning:|: warning:' build/rtl/synth.log

# Logic bench, without signoff
logic: rtl venv
	$(PYTHON) benches/logic.py

# Closed loop on transistors at one corner
loop: all
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Block fits, cold start and sampled loop at one corner
.PHONY: model-bench

model-bench: all build/model/vco_bands.osdi
	signoff sim $(CONFIG) model --corner $(CORNER)

# Whole sign-off
signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
