# Cyclic ADC
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
CORNER ?= tt

.PHONY: all sim check test layout layout-picture signoff pending plots bench clean

all: check

# Convert the DC levels at one corner and print the codes
sim:
	signoff sim signoff/cyclic_adc.toml adc_dc --corner $(CORNER) --samples 0
	@grep "adc_dc: conversion" build/signoff/cyclic_adc.sim.adc_dc/spec/adc_dc/$(CORNER)/command.log

# Run one bench at one corner while designing: make bench BENCH=ota_loop CORNER=ss_hot
bench:
	signoff sim signoff/cyclic_adc.toml $(BENCH) --corner $(CORNER) --samples 0

test:
	$(PYTHON) -m pytest -q tests

# Draw the MDAC core into build/gds/mdac.gds
layout:
	$(PYTHON) layout/mdac.py

# Redraw doc/mdac_layout.png from that GDS with KLayout's Python module
layout-picture: layout
	$(PYTHON_EXE) layout/picture.py

signoff: layout
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

check: test signoff pending

# Redraw the datasheet plots from the last whole sign-off run at tt
plots:
	$(PYTHON) tools/plots.py build/signoff/cyclic_adc/spec/adc_dc/tt

clean:
	rm -rf build
