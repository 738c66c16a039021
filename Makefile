# FOGEL build and test

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/fogel.toml
BANK_CONFIG := signoff/bank.toml
BANK_LAYOUT := build/layout/osc_bank.gds
CORNERS := tt ss ff

.PHONY: all loop test pytest signoff osc model pump crossover pfd-window tables plots noise-plot trim-table process-corners mismatch loop-references dev-headers lint logic crossings layout layout-plot clean

all: test

# Python environment
$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Closed loop on transistors at tt
loop: $(VENV)/ready
	signoff sim $(CONFIG) loop --corner tt

# Unit tests, then the whole sign-off run
test: pytest signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# The oscillator benches simulate the extracted bank, so the layout is drawn first. Both
# configurations run even when the first fails, and the target fails when either does.
# The layout is drawn inline rather than by $(MAKE) layout, which make -n would run in full.
signoff: $(VENV)/ready
	$(DRAW_BANK)
	status=0; \
	signoff run $(BANK_CONFIG) || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# Bank layout and its plot
DRAW_BANK = mkdir -p $(dir $(BANK_LAYOUT)) && $(PYTHON) layout/osc_bank.py $(BANK_LAYOUT)

layout: $(VENV)/ready
	$(DRAW_BANK)

layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=$(BANK_LAYOUT) -rd png=doc/plots/osc_bank_layout.png

# Single benches while designing
osc model pump crossover: $(VENV)/ready
	signoff sim $(CONFIG) $@ --corner $(or $(CORNER),tt)

# Lock window of the detector at every corner
pfd-window:
	for corner in $(CORNERS); do signoff sim $(CONFIG) pfd --corner $$corner || exit 1; done

# Plots for the documentation, from the benches at tt
plots: $(VENV)/ready
	signoff sim $(CONFIG) osc --corner tt
	cp build/signoff/fogel.sim.osc/spec/osc/tt/osc_tuning.png doc/plots/
	signoff sim $(CONFIG) loop --corner tt
	cp build/signoff/fogel.sim.loop/spec/loop/tt/loop_lock.png doc/plots/loop_lock_tt.png

# Phase noise by source at ss, from the model bench
# The run's verdict is ignored because pending rows fail it; the copy fails when the bench wrote no plot.
SS_RUN := build/signoff/fogel.sim.model/spec/model/ss

noise-plot: $(VENV)/ready
	-signoff sim $(CONFIG) model --corner ss
	cp $(SS_RUN)/phase_noise.png doc/plots/phase_noise_ss.png

# Generated files, from the headers and netlist of model bench runs
# The run's own verdict is ignored here, because rows that are still pending fail it; each
# generator fails by itself when the run left no header or netlist.
comma := ,
space := $(subst ,, )
NETLIST_RUN := build/signoff/fogel.sim.netlists/spec/netlists

TRIM_CORNERS := $(CORNERS) sf fs ss_cold ff_hot_low tt_rc_high tt_rc_low

trim-table: $(VENV)/ready
	signoff sim benches/netlists.toml netlists --corner $(subst $(space),$(comma),$(TRIM_CORNERS))
	$(PYTHON) benches/trim_table.py $(foreach corner,$(TRIM_CORNERS),--run $(NETLIST_RUN)/$(corner))

# Logic lint in Verilator and generic synthesis in Yosys
RTL := $(shell cat rtl/files.f)

lint:
	verilator --lint-only -Wall -f rtl/files.f --top-module fogel_logic
	mkdir -p build && cd build && TMPDIR=/tmp yosys -q -l yosys.log -p "read_slang $(addprefix ../,$(RTL)) --top fogel_logic; synth -top fogel_logic; tee -o yosys_stat.txt stat"
	grep -E "cells$$" build/yosys_stat.txt | head -1

# Self-checking logic bench and reset test
logic: $(VENV)/ready
	signoff sim $(CONFIG) logic --corner tt

# Model headers for the development decks
dev-headers:
	python3 benches/dev/headers.py

include make/tables.mk

clean:
	rm -rf build

# Model and loop benches at the kit's skewed process corners, outside CI
process-corners: $(VENV)/ready
	signoff sim benches/process_corners.toml model --corner sf,fs -j 2
	signoff sim benches/process_corners.toml loop --corner sf,fs -j 2

# Loop bench over two mismatch samples at tt, outside CI
mismatch: $(VENV)/ready
	signoff sim benches/mismatch.toml loop --corner tt --samples 2 --seed 7 -j 2

# Loop bench at tt at the ends of the reference range, outside CI
# Each reference gets its own run folder, because signoff sim empties the one it writes. Both
# run even when the first fails, and the target fails when either does.
loop-references: $(VENV)/ready
	status=0; \
	FOGEL_LOOP_FREF_MHZ=97.5 signoff sim $(CONFIG) loop --corner tt --out build/signoff/loop_97p5 || status=1; \
	FOGEL_LOOP_FREF_MHZ=102.5 signoff sim $(CONFIG) loop --corner tt --out build/signoff/loop_102p5 || status=1; \
	exit $$status

# Shortest bench of each block, and the model bench, at the crossings of the ranges, outside CI
crossings: $(VENV)/ready
	$(PYTHON) benches/crossings.py run --parallel 4 --jobs 2
