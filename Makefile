# poplar-line: set-up, benches and tests.
#   make          the macro bench at typical, and the read-write slot plot for the README
#   make test     what .ci/run calls: unit checks, then the whole sign-off run
SHELL := /bin/bash
CONFIG := signoff/poplar-line.toml
PY ?= python3

.PHONY: all rtl levels tables macro test signoff pending clean
all: macro

build/rtl/seq: rtl/seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/seq.sv

rtl: build/rtl/seq

tables:
	$(PY) tables/devices.py
	$(PY) tables/loads.py

levels:
	$(PY) cells/levels/seq_cosim.py
	$(PY) cells/levels/macro.py

macro: rtl
	signoff sim $(CONFIG) macro --corner tt
	$(PY) docs/plot_slot.py build/signoff/poplar-line.sim.macro/spec/macro/tt/macro_wave.txt docs/slot.png

test: rtl
	$(PY) tables/devices.py
	bash benches/rtl.sh
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
