# ringstore build and checks
KIT_XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CELLS := isrc steer rsff holdarray readout
DRAWN := isrc steer holdarray
NETLISTS := $(CELLS:%=build/%.spice)
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python

.PHONY: all setup netlists layout stimuli test pytest signoff main plots picture crossings clean

all: netlists layout stimuli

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

build/stim/whole.json: ringstore/schedule.py | setup
	$(PY) -m ringstore.schedule build/stim

# the whole converter at typical, printing the readings of both ranges
main: setup all
	signoff sim signoff/ringstore.toml whole --corner tt

# README figures, after 'signoff sim' of linearity and whole at tt
plots: setup
	$(PY) -m ringstore.plots doc

# the picture needs a python with the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: setup all
	signoff run crossings/ringstore.toml --only spec

pytest: setup stimuli
	$(PY) -m pytest -q tests

signoff: setup all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	done

test: pytest signoff

clean:
	rm -rf build
