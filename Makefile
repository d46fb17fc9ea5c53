# Raikol column readout channel

PYTHON ?= python3
IVERILOG ?= iverilog
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl test pytest signoff readout estimate gmid cases clean

all: rtl

# sequencer for the channel bench (ngspice d_cosim)
rtl: build/rtl/raikol_sequencer.vvp

build/rtl/raikol_sequencer.vvp: rtl/raikol_sequencer.sv tb/raikol_sequencer_cosim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $^

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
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

clean:
	rm -rf build
