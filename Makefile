# ringstore build and checks
KIT_XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CELLS := isrc steer rsff holdarray readout trimdac
DRAWN := isrc steer rsff holdarray readout trimdac
NETLISTS := $(CELLS:%=build/%.spice)
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
# the kit's OpenROAD flow scripts, where this machine installs them
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
VENV := build/venv
PY := $(VENV)/bin/python

.PHONY: all setup netlists layout stimuli cosim test pytest signoff main plots picture crossings clean

all: netlists layout stimuli cosim

netlists: $(NETLISTS)

layout: $(LAYOUTS)

# a virtual environment of our own, because a system python may refuse pip
setup: $(VENV)/ready

$(VENV)/ready:
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib
	touch $@

# xschem needs $(HOME)/.xschem, and 'set undo_type memory' keeps parallel runs from colliding
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(KIT_XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# klayout exits 0 on some script errors, so the GDS itself is checked
build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	rm -f $@
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r $<
	@test -s $@ || { echo "layout/$*.py wrote no $@"; exit 1; }

stimuli: build/stim/whole.json

# the sequencer as the whole bench co-simulates it through d_cosim
cosim: build/cosim/sequencer.vvp

build/cosim/sequencer.vvp: rtl/sequencer.sv benches/cosim/sequencer_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# the continuous-writing stimulus runs the sequencer's RTL in Icarus
build/stim/whole.json: ringstore/schedule.py ringstore/seqbench.py ringstore/seqcheck.py rtl/sequencer.sv \
  benches/seq/seq_tb.sv | setup
	$(PY) -m ringstore.schedule build/stim

# the whole converter at typical, printing the readings of both ranges
main: setup all
	signoff sim signoff/ringstore.toml whole --corner tt

# README figures, from the linearity and whole runs at tt that 'make signoff' leaves
plots: setup
	$(PY) -m ringstore.plots doc

# the picture needs a python with the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: setup all
	signoff run crossings/ringstore.toml --only spec

# the sequencer through the stock OpenROAD flow, timed at slow and fast (build/flow)
.PHONY: flow
flow: setup
	$(PY) -m ringstore.flowbench --work build/flow

.PHONY: flow-picture
flow-picture:
	$(KLAYOUT_PYTHON) flow/picture.py

# the model's long records at every corner (doc/model_records.rst and its plots), outside CI;
# a corner whose bench fails is written down as failed and the target fails after the records
.PHONY: model-records
MODEL_CORNERS := tt,ss_cold,ff_hot,fs_hot_low,sf_cold_high
model-records: setup all
	-signoff sim signoff/ringstore.toml model --corner $(MODEL_CORNERS) -j 2 --out build/model-records
	$(PY) -m ringstore.records build/model-records doc

pytest: setup stimuli
	$(PY) -m pytest -q tests

# Every configuration runs at once, each with its own log: the drawn blocks' single-threaded DRC and
# short rows fill the cores that the long ringstore run leaves idle in its tail.
signoff: setup all
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); signoff run $$config > build/logs/$$name.log 2>&1; code=$$?; \
	    echo "== $$config took $$(( $$(date +%s) - start )) s" >> build/logs/$$name.log; exit $$code ) & \
	  pids="$$pids $$!"; \
	done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$failed

test: pytest signoff

clean:
	rm -rf build
