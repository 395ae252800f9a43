# poplar-line: set-up, benches and tests.
#   make          the macro bench at typical, and the read-write slot plot for the README
#   make test     what .ci/run calls: unit checks, the layout, then both sign-off configurations
#   make levels   regenerates every generated level in cells/levels/ from its script
#   make crossings  the blocks' shortest benches at the crossing corners (outside CI): doc/crossings.md
#   make mismatch   the margin bench under the kit's mismatch, 20 fixed seeds at typical (outside
#                   CI): doc/mismatch.md
#   make tight      the macro and margin benches at the tight settings, five corners, against the
#                   last `signoff run` (outside CI, design review R28): README.md's tight table
#   make stretch    the stretch rows (250 MHz, 4 us of retention) at every corner, signoff/stretch.toml
#                   (outside CI): build/stretch_run.log
SHELL := /bin/bash
CONFIG := signoff/poplar-line.toml
PY ?= python3
# runs side by side: one per core less the one the column configuration takes beside them (on 8
# cores, 8 runs cost 23 % more CPU than 7), but both cores of a 2-core machine (note 93); at most
# as many as memory holds at 2.2 GB a macro run (note 41), at least one
JOBS ?= $(shell c=$$(nproc); m=$$(awk '/MemTotal/ {print int(($$2 / 1048576 - 1) / 2.2)}' /proc/meminfo); \
          j=$$(( c > 2 ? c - 1 : c )); j=$$(( j < m ? j : m )); echo $$(( j < 1 ? 1 : j )))

.PHONY: all levels tables layout macro test signoff crossings mismatch stretch tight pending clean
all: macro

tables:
	$(PY) tables/devices.py
	$(PY) tables/loads.py

levels:
	$(PY) cells/levels/copies.py
	$(PY) cells/levels/drives.py
	$(PY) cells/levels/seq_cosim.py
	$(PY) cells/levels/macro.py
	$(PY) cells/levels/power.py

# the drawn column (layout/column.py, gdstk); build/ is not committed
layout:
	$(PY) -c 'import gdstk, numpy' 2>/dev/null || $(PY) -m pip install -q gdstk numpy
	mkdir -p build/gds
	$(PY) layout/column.py build/gds/column.gds

macro: layout
	signoff sim $(CONFIG) macro --corner tt
	$(PY) -c 'import matplotlib' 2>/dev/null || $(PY) -m pip install -q matplotlib
	$(PY) doc/plot_slot.py build/signoff/poplar-line.sim.macro/spec/macro/tt/macro_wave.txt doc/slot.png

test: layout
	$(PY) tables/devices.py
	$(PY) tests/macro_post_test.py
	$(PY) tests/test_model.py
	$(PY) tests/test_trim.py
	rc=0; signoff run -j 1 signoff/column.toml > build/column_run.log 2>&1 & col=$$!; \
	signoff run -j $(JOBS) $(CONFIG) || rc=1; \
	wait $$col || rc=1; cat build/column_run.log; exit $$rc

# each block's shortest bench at signoff/crossings.toml's corners, two at a time; writes doc/crossings.md
crossings:
	$(PY) benches/crossings.py

# review item 13: every device of the column, the reference and the loads with the kit's
# mismatch, seeds 1..20; each sample trims itself; doc/mismatch.py fails on a missing sample
mismatch: layout
	signoff sim $(CONFIG) margin --corner tt --samples 20 -j $(JOBS) --out build/mismatch \
	  > build/mismatch.log 2>&1; cat build/mismatch.log
	$(PY) doc/mismatch.py build/mismatch build/mismatch.log doc/mismatch.md

# the stretch rows in their own configuration (design review R24); gates no landing
stretch: layout
	signoff run -j $(JOBS) signoff/stretch.toml > build/stretch_run.log 2>&1; rc=$$?; \
	cat build/stretch_run.log; exit $$rc

# design review R28: the tight settings (benches/ngrun.py, TIGHT) against the last `signoff run` of
# $(CONFIG); ten runs, five at once (a tight macro run about 25 minutes)
tight: layout
	$(PY) doc/tight.py

pending:
	@cat signoff/pending

clean:
	rm -rf build
