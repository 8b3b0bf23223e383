# ringstore build and checks
KIT_XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := isrc steer rsff holdarray readout
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all netlists stimuli test pytest signoff main clean

all: netlists stimuli

netlists: $(NETLISTS)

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
main: all
	signoff sim signoff/ringstore.toml whole --corner tt

pytest: stimuli
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build
