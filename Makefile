PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/newkel.toml
CONFIGS := signoff/newkel.toml signoff/newkel_core.toml
PDK_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORNER ?= tt

.PHONY: all sim test unit signoff layout layout_png gmid sizing slopes bench crossings extremes clean

all: unit

# WHOLE CIRCUIT AT ONE CORNER
sim:
	$(SIGNOFF) sim $(CONFIG) trim --corner $(CORNER) --samples 0
	$(PYTHON) -m newkel.report curve build/signoff/newkel.sim.trim/spec/trim/$(CORNER)/sweep.log

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# DESIGN TABLES
gmid:
	$(PYTHON) -m newkel.gmid build --out build/gmid

sizing: gmid
	$(PYTHON) -m newkel.sizing --tables build/gmid

# Rewrites the committed table, so review its diff before committing
slopes:
	$(SIGNOFF) sim $(CONFIG) slopes --corner tt

# Runs outside CI and rewrites the committed record, so review its diff before committing
crossings:
	$(PYTHON) -m newkel.crossings -j 4

# 40 mismatch samples of the trim at fs_cold and sf_hot, about half an hour;
# rewrites the committed record
extremes: layout
	$(PYTHON) -m newkel.extremes -j 4

# LAYOUT
layout:
	$(PYTHON) layout/newkel_core.py --out build/gds/newkel_core.gds

# Rewrites the committed picture from the GDS, with KLayout's Python module
layout_png: layout
	$(PDK_PYTHON) layout/render.py build/gds/newkel_core.gds doc/newkel_core.png

# CHECKS
unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

test: unit signoff

clean:
	rm -rf build
