# ringstore build and checks
KIT_XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := isrc steer rsff holdarray readout
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all setup netlists stimuli test pytest signoff main plots clean

all: netlists stimuli

netlists: $(NETLISTS)

# python packages the measurement code and tests import
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest

# xschem needs $(HOME)/.xschem, and 'set undo_type memory' keeps parallel runs from colliding
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(KIT_XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

stimuli: build/stim/whole.json

build/stim/whole.json: ringstore/schedule.py
	$(PYTHON) -m ringstore.schedule build/stim

# the whole converter at typical, printing the readings of both ranges
main: setup all
	signoff sim signoff/ringstore.toml whole --corner tt

# README figures, after 'signoff sim' of linearity and whole at tt
plots: setup
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) -m ringstore.plots doc

pytest: setup stimuli
	$(PYTHON) -m pytest -q tests

signoff: setup all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build
