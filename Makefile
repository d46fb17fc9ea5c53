# Raikol column readout channel

VENV := build/venv
PYTHON := $(VENV)/bin/python
IVERILOG ?= iverilog
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := crossings/raikol_crossings.toml
SIGNOFF_JOBS ?= 2
CORE := raikol_bias raikol_sink raikol_sh raikol_buffers
CORE_GDS := $(CORE:%=build/gds/%.gds) build/gds/raikol_group.gds
CORE_PNG := $(CORE:%=doc/layout_%.png) doc/layout_strip.png doc/layout_raikol_group.png
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv rtl sequencer layout layout-plots datasheet test pytest signoff readout array group readout-mismatch blacksun-mismatch estimate gmid cases crossings flow offset-split powerdown-split clean

all: venv rtl layout

# pinned Python environment
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# drawn core: raikol_bias, raikol_sink, raikol_sh, raikol_buffers and the group of eight
layout: $(CORE_GDS)

$(CORE_GDS) &: layout/raikol_core.py $(VENV)/installed
	$(PYTHON) layout/raikol_core.py build/gds

# layout plots for the docs
layout-plots: $(CORE_PNG)

$(CORE_PNG) &: layout/plot_core.py $(CORE_GDS)
	$(PYTHON) layout/plot_core.py build/gds doc

# sequencer for the channel bench (ngspice d_cosim)
rtl: build/rtl/raikol_sequencer.vvp

build/rtl/raikol_sequencer.vvp: rtl/raikol_sequencer.sv tb/raikol_sequencer_cosim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $^

# the sequencer's Icarus benches by hand: self-checking bench around the model, reset test
sequencer:
	IVERILOG=$(IVERILOG) tb/run_sequencer.sh build/sequencer

# datasheet plots and key-parameter table from the last whole run; name that run's commit
DATASHEET_RUN ?= signoff run of signoff/raikol.toml, commit <to be filled>

datasheet: venv
	$(PYTHON) doc/datasheet_plots.py build/signoff/raikol doc --run "$(DATASHEET_RUN)"

test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "Pending (signoff/pending):"; cat signoff/pending; echo
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# main bench at the typical corner, without the mismatch set
readout: all
	signoff sim signoff/raikol.toml readout --corner tt --samples 0

# the group of eight: a whole lit row at the typical corner; the group's own configuration
array: all
	signoff sim signoff/raikol.toml array --corner tt --samples 0

group: all
	signoff run -j $(SIGNOFF_JOBS) signoff/raikol_group.toml

# the readout's 40-run mismatch set at ss_cold (settling and offset sigma)
readout-mismatch: all
	signoff sim -j $(SIGNOFF_JOBS) signoff/raikol.toml readout --corner ss_cold --samples 40

# the black-sun frame at 100 nA over a 40-run mismatch set at ss_hot, outside CI
blacksun-mismatch: all
	signoff run -j $(SIGNOFF_JOBS) mismatch/raikol_blacksun.toml

estimate: venv
	$(PYTHON) -m raikol.estimator

gmid: venv
	$(PYTHON) -m raikol.gmid

cases: venv
	$(PYTHON) tests/cases/make_cases.py
	$(PYTHON) tests/cases/make_datasheet_cases.py

# the sequencer through the kit's stock OpenROAD flow, by hand; under signoff it is the bench flow
flow:
	flow/run.sh build/flow

# each block's shortest bench at the crossings of the supply and temperature ranges, outside
# CI; the record is committed, failures too
crossings: all
	@status=0; signoff run -j $(SIGNOFF_JOBS) $(CROSSINGS) || status=1; \
	$(PYTHON) crossings/record.py $(CROSSINGS) build/signoff/raikol_crossings doc/crossings.md || status=1; \
	exit $$status

# the CDS offset's sigma split by device group over the readout's mismatch set (ss_cold, seeds
# 1 to 40), outside CI. The set's runs simulate the extracted core, and so does the split, seed
# for seed; OFFSET_SPLIT_FLAGS= runs it on the schematic leaves.
OFFSET_SPLIT_FLAGS ?= --extracted build/extracted

offset-split: all
	for cell in $(CORE); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	$(PYTHON) -m raikol.offset_split build/offset_split --jobs 3 $(OFFSET_SPLIT_FLAGS)

# power-down current device by device at ff_hot, outside CI
powerdown-split: venv
	$(PYTHON) -m raikol.powerdown_split build/powerdown_split

clean:
	rm -rf build
