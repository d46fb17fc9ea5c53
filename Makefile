# Raikol column readout channel

PYTHON ?= python3
IVERILOG ?= iverilog
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
CORE := raikol_sink raikol_sh raikol_buffers
CORE_GDS := $(CORE:%=build/gds/%.gds)
CORE_PNG := $(CORE:%=doc/layout_%.png)

.PHONY: all rtl test pytest signoff readout estimate gmid cases layout layout-plots clean

all: rtl

# sequencer for the channel bench (ngspice d_cosim)
rtl: build/rtl/raikol_sequencer.vvp

build/rtl/raikol_sequencer.vvp: rtl/raikol_sequencer.sv tb/raikol_sequencer_cosim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $^

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@echo "Pending (signoff/pending):"; cat signoff/pending; echo
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# main bench at the typical corner
readout:
	signoff sim signoff/raikol.toml readout --corner tt

estimate:
	$(PYTHON) -m raikol.estimator

gmid:
	$(PYTHON) -m raikol.gmid

cases:
	$(PYTHON) tests/cases/make_cases.py

# pinned Python environment for the layout scripts
$(VENV)/.installed: requirements.txt
	test -x $(VENV)/bin/python || python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# drawn core: raikol_sink, raikol_sh, raikol_buffers
layout: $(CORE_GDS)

$(CORE_GDS) &: layout/raikol_core.py $(VENV)/.installed
	$(VENV)/bin/python layout/raikol_core.py build/gds

# layout plots for the docs
layout-plots: $(CORE_PNG)

$(CORE_PNG) &: layout/plot_core.py $(CORE_GDS)
	$(VENV)/bin/python layout/plot_core.py build/gds doc

clean:
	rm -rf build
