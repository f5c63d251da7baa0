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

# Logic through the OpenROAD flow into build/flow, without signoff
.PHONY: flow

flow: venv
	$(PYTHON) benches/flow.py --plot doc/plots/routed_logic.png

# Closed loop on transistors at one corner
# signoff prints nothing while a bench runs, so the script follows the bench's
# log until signoff ends. The folder is signoff's default, which plots.py reads.
loop: all
	bash scripts/follow_bench.sh $(CONFIG) loop $(CORNER) build/signoff/magquadclock.sim.loop

# Closed loop with the whole IP, the counter's bit flip-flops included, outside CI
.PHONY: loop-whole

loop-whole: all
	LOOP_WHOLE=1 bash scripts/follow_bench.sh $(CONFIG) loop $(CORNER) build/signoff/loop_whole_$(CORNER)

# Block fits, cold start and sampled loop at one corner
.PHONY: model-bench

model-bench: all build/model/vco_bands.osdi
	bash scripts/follow_bench.sh $(CONFIG) model $(CORNER) build/signoff/magquadclock.sim.model

# Whole sign-off
signoff: all
	signoff run $(CONFIG)

# Doubled wire loads and corner crossings, outside CI
# BENCHES narrows either target to some benches. WIRES_BASE is the run with
# 0.15 fF wire loads that the doubled figures are set against. signoff records
# no commit, so write the commit it ran on into WIRES_BASE.commit first.
JOBS ?= 6
BENCHES ?=
WIRES_BASE ?= build/signoff/magquadclock

.PHONY: wires2x crossings

wires2x: venv model
	$(PYTHON) scripts/wires2x.py --jobs $(JOBS) --base $(WIRES_BASE) $(if $(BENCHES),--benches $(BENCHES))

crossings: venv model
	$(PYTHON) scripts/crossings.py --jobs $(JOBS) $(if $(BENCHES),--benches $(BENCHES))

# Detector mismatch, comparator noise and comparator offset, outside CI
SEEDS ?= 12

.PHONY: detector-matching comparator-noise comparator-offset

detector-matching: venv
	$(PYTHON) scripts/detector_matching.py --corner $(CORNER) --seeds $(SEEDS) --jobs $(JOBS) $(if $(CWIRE),--cwire $(CWIRE))

comparator-noise: venv
	$(PYTHON) scripts/comparator_noise.py

comparator-offset: venv
	$(PYTHON) scripts/comparator_offset.py --jobs $(JOBS)

# Whole skew-loop transient on transistors from ideal phase sources, outside CI
# SEED is a quadrature seed or nominal, OFFSETS delays the i, q, ib and qb
# edges (ps, commas between), and the run stops at SPAN if the loop has not
# frozen by then.
SEED ?= nominal
OFFSETS ?=
SPAN ?= 25e-6

.PHONY: skew-loop

skew-loop: all
	SKEW_LOOP_SEED=$(SEED) SKEW_LOOP_OFFSETS=$(OFFSETS) SKEW_LOOP_SPAN=$(SPAN) \
	    signoff sim benches/skew_loop.toml skew_loop --corner $(CORNER) --out build/skew_loop_$(CORNER)

# Phase-buffer trim at every code, outside CI
.PHONY: trim-sweep

trim-sweep: venv
	TRIM_SWEEP_JOBS=$(JOBS) signoff sim benches/trim_sweep.toml trim_sweep --corner $(CORNER) \
	    $(if $(CWIRE),--at cwire=$(CWIRE)) --out build/trim_sweep_$(CORNER)

clean:
	rm -rf build
