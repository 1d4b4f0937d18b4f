PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/newkel.toml
CORNER ?= tt

.PHONY: all sim test unit signoff gmid sizing slopes bench clean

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

# CHECKS
unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
