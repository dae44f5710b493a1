# Cyclic ADC
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
CORNER ?= tt

.PHONY: all build sim levels crossings check test layout extracted layout-picture signoff pending plots bench flow clean

all: check

# Convert the DC levels at one corner and print the codes
sim: extracted
	signoff sim signoff/cyclic_adc.toml adc_dc --corner $(CORNER) --samples 0
	@grep "adc_dc: conversion" build/signoff/cyclic_adc.sim.adc_dc/spec/adc_dc/$(CORNER)/command.log

# Convert sixteen other DC levels at tt, outside CI (about 12 CPU-minutes)
OTHER_LEVELS := -0.9,-0.8,-0.7,-0.55,-0.35,-0.3,-0.2,-0.1,0.05,0.15,0.3,0.35,0.45,0.55,0.75,0.85
levels: extracted
	ADC_DC_LEVELS="$(OTHER_LEVELS)" signoff sim signoff/cyclic_adc.toml adc_dc --corner tt --samples 0 --out build/levels
	@grep "adc_dc: conversion" build/levels/spec/adc_dc/tt/command.log

# Run every bench at the crossing corners, outside CI; the table lands in build/crossings
crossings: extracted
	$(PYTHON) tools/crossings.py

# Run one bench at one corner while designing: make bench BENCH=ota_loop CORNER=ss_hot
bench: extracted
	signoff sim signoff/cyclic_adc.toml $(BENCH) --corner $(CORNER) --samples 0

# Run the stock OpenROAD flow on rtl/*.sv into build/flow; FLOW_TOP=sequencer picks another top
flow:
	$(PYTHON) tools/flow.py --out build/flow

# Build what sign-off reads
build: extracted

test:
	$(PYTHON) -m pytest -q tests

# Draw the MDAC core and the bias block into build/gds
layout:
	$(PYTHON) layout/mdac.py
	$(PYTHON) layout/bias.py

# Extract the MDAC core and merge the fingers of each device, which both configurations simulate
extracted: layout
	signoff extract layout/extract.toml mdac
	$(PYTHON) tools/merge_fingers.py build/extracted/mdac.spice build/extracted/mdac_merged.spice

# Redraw doc/mdac_layout.png from that GDS with KLayout's Python module
layout-picture: layout
	$(PYTHON_EXE) layout/picture.py

signoff: extracted
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

check: test signoff pending

# Redraw the datasheet plots from the last whole sign-off run at tt (needs matplotlib)
plots:
	$(PYTHON) tools/plots.py build/signoff/cyclic_adc/spec/adc_dc/tt build/signoff/cyclic_adc/spec/model/tt

clean:
	rm -rf build
