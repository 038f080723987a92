# Lonket build and checks

PYTHON ?= .venv/bin/python
BENCH ?= pulse
CORNER ?= tt
BUILD := build

.PHONY: all venv rtl gmid test bench sequence signoff stability-cases clean

all: rtl

venv: .venv/bin/python

.venv/bin/python:
	python3 -m venv .venv
	.venv/bin/pip install --quiet numpy scipy matplotlib pytest

# compile the sequencer with its testbench
rtl: $(BUILD)/rtl/sequencer_tb.vvp

$(BUILD)/rtl/sequencer_tb.vvp: rtl/lonket_sequencer.sv tests/cases/sequencer_tb.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ tests/cases/sequencer_tb.sv rtl/lonket_sequencer.sv

# regenerate the gm/ID tables in sizing/tables
gmid: venv
	PDK_ROOT=$${PDK_ROOT:-/opt/pdk} $(PYTHON) sizing/gmid.py --work $(BUILD)/meas/gmid

# regenerate the stability bench's kept operating points and logs
stability-cases: venv
	PATH=$(CURDIR)/.venv/bin:$$PATH $(PYTHON) tests/stability_cases.py

test: venv rtl
	$(PYTHON) -m pytest -q tests

# one bench at one corner, for example make bench BENCH=noise CORNER=slow
bench:
	signoff sim signoff/lonket.toml $(BENCH) --corner $(CORNER)

# the whole channel running the test-charge sequence at typical
sequence:
	signoff sim signoff/lonket.toml sequence --corner tt

signoff:
	signoff run signoff/lonket.toml

clean:
	rm -rf $(BUILD)
