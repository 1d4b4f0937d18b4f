PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/newkel.toml
CONFIGS := signoff/newkel.toml signoff/newkel_core.toml
PDK_PYTHON ?= $(or $(PYTHON_EXE),python3)
OPENVAF ?= openvaf
MODEL := build/model/newkel.osdi
GDS := build/gds/newkel_core.gds
CORNER ?= tt

.PHONY: all sim test unit signoff layout layout_png model gmid sizing slopes records plots duty_plot bench noise \
	crossings extremes flow flow_png clean

all: unit

# WHOLE CIRCUIT AT ONE CORNER
sim: layout
	$(SIGNOFF) sim $(CONFIG) trim --corner $(CORNER) --samples 0
	$(PYTHON) -m newkel.report curve build/signoff/newkel.sim.trim/spec/trim/$(CORNER)/sweep.log

bench: layout model
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Output noise, estimated from .noise, and supply rejection at the trimmed code
noise: layout
	$(SIGNOFF) sim $(CONFIG) noise --corner $(CORNER) --out build/noise/$(CORNER)

# BEHAVIOURAL MODEL
model: $(MODEL)

$(MODEL): model/newkel.va
	mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# DESIGN TABLES
gmid:
	$(PYTHON) -m newkel.gmid build --out build/gmid

sizing: gmid
	$(PYTHON) -m newkel.sizing --tables build/gmid

# Rewrites the committed table from the typical model, so review its diff before committing
slopes: layout model
	$(SIGNOFF) sim $(CONFIG) slopes --corner tt --out build/slopes

# Every code of every corner's model, 0 to 70 C in 0.5 C steps; rewrites the committed record
records: layout model
	$(PYTHON) -m newkel.longrecords

# Rewrites the committed plots from the named runs
plots: layout model
	$(PYTHON) -m newkel.plots

# Runs the duty bench at every corner and rewrites the committed plot of
# average current against reading interval
duty_plot: layout
	$(PYTHON) -m newkel.dutyplot

# Runs outside CI and rewrites the committed record, so review its diff before committing
crossings:
	$(PYTHON) -m newkel.crossings -j 4

# 40 mismatch samples of the trim at fs_cold and sf_hot, about half an hour;
# rewrites the committed record
extremes: layout
	$(PYTHON) -m newkel.extremes -j 4

# LAYOUT
layout: $(GDS)

$(GDS): layout/newkel_core.py
	$(PYTHON) layout/newkel_core.py --out $@

# Rewrites the committed picture from the GDS, with KLayout's Python module
layout_png: layout
	$(PDK_PYTHON) layout/render.py $(GDS) doc/newkel_core.png

# SEQUENCER FLOW
# The stock OpenROAD flow on newkel_seq, RTL to routed GDS, under build/flow
SEQ_GDS := build/flow/results/sky130hd/newkel_seq/base/6_final.gds
SEQ_SOURCES := rtl/newkel_seq.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/run.sh

flow: $(SEQ_GDS)

$(SEQ_GDS): $(SEQ_SOURCES)
	flow/run.sh build/flow

# Rewrites the committed picture of the routed sequencer, with KLayout's Python module
flow_png: $(SEQ_GDS)
	$(PDK_PYTHON) flow/render.py $(SEQ_GDS) doc/newkel_seq.png

# CHECKS
unit:
	$(PYTHON) -m pytest -q tests

signoff: layout model
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

test: unit signoff

clean:
	rm -rf build
